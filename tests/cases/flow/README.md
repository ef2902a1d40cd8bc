# Flow report cases

The inputs of `tests/test_flow.py`, in the formats that the sequencer's flow writes.

| File | Source |
|---|---|
| corners_met.rpt | 6_finish_corners.rpt of a `make flow` run, unchanged |
| corners_violated.rpt | corners_met.rpt with a 2.5 ns output budget on the slow setup path to phi1e, edited by hand |
| corners_no_fast.rpt | corners_met.rpt cut before the fast corner |
| corners_truncated.rpt | corners_met.rpt cut inside the fast hold path, before its slack |
| corners_no_paths.rpt | corners_met.rpt with no path in the fast hold section |
| final.sdc | 6_final.sdc of the same run, unchanged |
| final_derate_low.sdc | final.sdc with 3% derates, edited by hand |
| metrics.json | The finish__timing__ entries of 6_report.json of the same run |
| metrics_other_run.json | metrics.json with another hold slack, edited by hand |
| route_clean.log, route_clean_drc.rpt | The last iteration of 5_2_route.log of the same run, and its empty violation report |
| route_five.log, route_five_drc.rpt | detailed_route stopped after its second iteration (-droute_end_iter 1) on the same run's global route, which leaves five violations |
| route_four_of_five_drc.rpt | route_five_drc.rpt without its last violation |
| route_cut_drc.rpt | route_five_drc.rpt cut inside its last violation |
| route_unfinished.log | route_five.log cut before routing completes |
