# Sequencer bench cases

The inputs of `tests/test_logic.py`. The logs are the output of `vvp` on the
two benches, with the project's path removed from each `$finish` line.

| File | Source |
|---|---|
| sequencer_clean.log | `make logic` with BIAS_CYCLES = 8, unchanged |
| sequencer_strobe_early.log | The same run on a copy with `tests/faults/logic_strobe_early.patch` applied |
| sequencer_no_parameters.log | `vvp -n keastep_seq_tb.vvp` without `+keastep_params`, which stops on the model's `$fatal` with exit code 1 |
| sequencer_cut.log | sequencer_clean.log cut after the line that starts the last scenario, as a run stopped part way |
| sequencer_count_cut.log | sequencer_clean.log with nothing after `failures =`, edited by hand |
| sequencer_count_twice.log | sequencer_clean.log with its count line doubled, edited by hand |
| reset_clean.log | `make logic`, the reset test, unchanged |
| reset_track_late_kept.log | The reset test on a copy of the sequencer whose reset leaves `track_late` as it is, so phi1 reads x through the reset |
| tools/iverilog, tools/vvp | Stand-ins that the whole-script tests put first on PATH. `vvp` prints the log named by `FAKE_SEQUENCER_LOG` or `FAKE_RESET_LOG` and exits with `FAKE_VVP_EXIT`, and `iverilog` exits with `FAKE_IVERILOG_EXIT` |
