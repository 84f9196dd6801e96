# Plots

Made by `tools/plots.py` from the run folders that the sign-off's benches leave under
`build/signoff/baoret/spec/` (not committed). Both come from the clean clone's CI run of commit d23764d
(2026-12-25, `bash .ci/run` on a clean clone).

- `tuning.png` — `tools/plots.py tuning <run>/dco/tt <run>/dco/ss <run>/dco/ff docs/plots/tuning.png`:
  every coarse band at fine 0 and 255, and the step from each fine code to the next in the highest,
  middle and lowest band, at tt, ss and ff (the `dco` bench's bands.csv and fine_*.csv).
- `lock_tt.png` — `tools/plots.py lock <run>/loop_tran/tt docs/plots/lock_tt.png "..."`: the whole
  transistor loop at tt on the product's logic, with the bench's gear times (T0 240, T1 64) and lock
  window (16 decisions), every run at a 15 ps step, from the phase error the product's ALIGN left (the
  divider 2.04 ns late): the divider's edge less the reference's at each reference edge (whole, and
  zoomed to ±40 ps with the bench's 15 ps lock rule shaded), the integer fine code and the lock flag
  (`loop_tran`'s trace.csv). Gear 0 winds the fine code down to 0 and back while it pulls the error in;
  the flag rises 3.681 µs after the load edge and the error stays within 6.70 ps over the three windows
  after it.
- `layout_dco.png` — `$PYTHON_EXE tools/layout_png.py build/dco.gds docs/plots/layout_dco.png 400` (KLayout's
  Python, the kit's layer colours), from the GDS that `make layout` drew on issue 18's floor plan (the
  layout work's own run, 23 Dec; redrawn on 24 Dec with review T2's mirror-gate filter, CF's four rows in
  the top right corner, by the same command after `make layout`): the drawn DCO block, 225.7 x 228.6 um,
  the pair in the middle under the coil's met5 landing pads, the coarse bank's 17 rows below it with the plate resistors at the sides, the
  fine bank above, the DAC, its switches and drivers on the left; the empty areas are kept for issue 13's
  other parts; the tank trunks (met4 and met5) run down both sides of the axis.
