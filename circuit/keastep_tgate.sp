* Keastep transmission gate
.subckt keastep_tgate a b on onb vdda vss wn=40 wp=120 nfn=4 nfp=12

* Use even finger counts. Terminal a then sits on the inner diffusion strips and carries the smaller junction.

* Minimum length and 10 um fingers reach 1.2 kOhm at 0.9 V at ss_cold with the defaults
XMN a on b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf={nfn}
+ ad={0.145*wn} as={0.29*(nfn/2+1)*wn/nfn} pd={nfn*(wn/nfn+0.29)} ps={(nfn+2)*(wn/nfn+0.29)}
* Three times the NMOS width keeps Ron flat from 0.85 to 1.0 V at ss_cold
XMP a onb b vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf={nfp}
+ ad={0.145*wp} as={0.29*(nfp/2+1)*wp/nfp} pd={nfp*(wp/nfp+0.29)} ps={(nfp+2)*(wp/nfp+0.29)}
.ends keastep_tgate
