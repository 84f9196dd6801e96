# Plots

Made by `tools/plots.py` from the run folders that the sign-off's benches leave under
`build/signoff/baoret/spec/` (not committed). `tuning.png` and `lock_tt.png` come from the CI run of
commit 7eb82ed (2026-12-22, `bash .ci/run` on a clean clone); `lock_tt_kp2_half.png` from a copy of
`benches/loop_tran.py` with the last gear at Kp 1/2, Ki 1/64 LSB, run at tt in a run folder on the same
cells (not a sign-off run).

- `tuning.png` — `tools/plots.py tuning <run>/dco/tt <run>/dco/ss <run>/dco/ff docs/plots/tuning.png`:
  every coarse band at fine 0 and 255, and the step from each fine code to the next in the highest,
  middle and lowest band, at tt, ss and ff (the `dco` bench's bands.csv and fine_*.csv).
- `lock_tt.png` — `tools/plots.py lock <run>/loop_tran/tt docs/plots/lock_tt.png "..."`: the whole
  transistor loop at tt from its presets and the 1 ns phase error: the divider's edge less the
  reference's at each reference edge, the integer fine code and the lock flag (`loop_tran`'s trace.csv).
  The flag does not rise.
- `lock_tt_kp2_half.png` — the same plot from the experiment's trace.csv: the flag rises at 3.56 us.
