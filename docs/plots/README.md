# Plots

Made by `tools/plots.py` from the run folders that the sign-off's benches leave under
`build/signoff/baoret/spec/` (not committed):

- `tuning.png` — `tools/plots.py tuning build/signoff/baoret/spec/dco/tt build/signoff/baoret/spec/dco/ss build/signoff/baoret/spec/dco/ff docs/plots/tuning.png`:
  every coarse band at fine 0 and 255, and the step from each fine code to the next in the highest,
  middle and lowest band, at tt, ss and ff (the `dco` bench's bands.csv and fine_*.csv).
- `lock_tt.png` — `tools/plots.py lock build/signoff/baoret/spec/loop_tran/tt docs/plots/lock_tt.png "..."`:
  the whole transistor loop at tt from its presets and the 1 ns phase error: the divider's edge less the
  reference's at each reference edge, the integer fine code and the lock flag (`loop_tran`'s trace.csv).

Both come from the sign-off run named in the README's table of results.
