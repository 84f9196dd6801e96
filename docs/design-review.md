# Design review table

The findings of the plan's design review (R1 to R10, design review of the plan), and the cases of the
second review of the plan (S1, S2), each with the test or run that shows it fixed and its state. A
finding whose part is not built yet stays in `signoff/pending` under its key (no colon). "Run" names
the bench of `signoff/baoret.toml` and its figure; the figures themselves are in the README's table,
with the run that made them.

| id | finding (short) | fixed in | shown by | state |
|---|---|---|---|---|
| R1 | div8 frozen or lost during band search; unused Johnson states never rejoin | `cells/div8.spice`: reset asserted asynchronously, released on its clock; self-correcting ring | `div8` bench: all 16 power-up states, rows `div8_self_correcting` (edges to the ring ≤ 4) and `div8_states_failed` (0) at every corner; `loop_tran`: the loop starts with div8 released from reset and reset again (ALIGN) | divider part shown; the logic part (band search checks that the state moves and is legal, retry, cal_fail "no DCO") comes with band_search: pending `R1-logic` |
| R2 | band-search error exceeds the fine range | — | the model's band-search residual over seeds; a logic case that writes W in mid-search | not built: pending `R2` |
| R3 | binary fine code against thermometer lines | `rtl/fine_dec.sv` (registered thermometer and binary lines) | `logic` bench case fine_dec (all 256 codes, 1024 checks); `dco` bench drives the bank through rtl/fine_dec.sv (Icarus) and the `fine_monotonic` row at every corner | shown |
| R4 | a whole-LSB proportional step fixes the bandwidth near 11 MHz | `rtl/dsm.sv`: four fractional bits, first-order ΣΔ at 200 MHz on one unit; `dco_fine` has the ΣΔ unit | `logic` bench case sd_mean (mean against word over 1,000 cycles, every fraction); ΣΔ in the loop in `loop_tran` | built and in the loop; the bandwidth figure comes with the model: pending `R4` and the `loop_bandwidth` row |
| R5 | tank DC level overstresses the fine bank and the pair | top-fed core, fine bank behind coupling MIMs at vbf, coarse plates pulled to vss | `device_voltage` row at every corner (every terminal pair, bulk included, highest current code) | see the README's table |
| R6 | start-up margin read on the wrong conductance | margin = (gm/2) ÷ G_diff of the loaded tank from an .ac | `startup_margin` row at every corner | see the README's table |
| R7 | coarse range leaves no room for spread | coarse bank sized for about 2.89–3.52 GHz nominal | `coarse_inner_low`, `coarse_inner_high`, `coarse_overlap` at every corner | see the README's table |
| R8 | a bare MOS unit steps too far at the top band | fine units behind the coupling MIM | `fine_step`, `fine_monotonic` at every corner, top, middle and bottom bands | see the README's table |
| R9 | flags freeze when the reference stops | `cells/ref_rx.spice` has hysteresis | a ref_rx run with no input that counts no edges; a logic case with the reference stopped for 1 µs | ref_monitor not built: pending `R9` |
| R10 | drift in lock raises a false loss of lock | `rtl/lock_detect.sv`: walk near a rail with I moved by the coarse step in the same cycle, lol only on \|Σe\| > threshold or an impossible walk, walk count cleared at lock | `logic` bench cases walk and ramp (−12 MHz in 100 µs): the ramp holds lock with Ki2 = 1/32 LSB and loses it with 1/256 (a listed miss); the model's ramp | the model's ramp is not built: pending `R10` |
| S1 | the integer and fractional parts of the fine word reach the bank at different times | `rtl/dsm.sv`: the whole 12-bit word crosses into the ck200 domain through the toggle-qualified holding register (two alternate source buffers); ft, fb and fd switch on the same ck200 edge, 10–15 ns after the ref_clk edge, so the loop latency is two reference cycles (D = 2), not one | `logic` bench case crossing (six ck200 phases, 3,702 checks); `loop_tran` runs with it | fixed in the logic; D = 2 goes into the model: pending `S1-model` |
| S2 | a coarse walk in LOCKED makes a step the last gear cannot hold | `rtl/pi_filter.sv`, `rtl/lock_detect.sv`: on the walk's edge the gear goes up to one whose Kp exceeds the ~8-code step error (gear 1 when Kp1 ≥ 16 LSB, else gear 0), is held for its gear time and gears down; the Σe window restarts, and the first window back is not judged for lol | `logic` bench case walk (40 checks) | fixed in the logic; the walk at every corner in the model: pending `S2-model` |

Cases S1 and S2 were found by reading the plan and the specification; both held for the plan as written
(S1: the plan let the integer lines switch one tcq after the reference edge and the fraction 10–15 ns
later; S2: the plan moved I by a fixed register value with the last gear's Kp of 1/4 LSB).

## Review of the first loop (A to K)

The findings of the first loop's review (design review, Review of the first loop), filed with the issue
of the whole logic and the model. Each stays in `signoff/pending` under its letter until its test or run
shows it fixed.

| id | finding (short) | fixed in | shown by | state |
|---|---|---|---|---|
| A | the last gear collapses the damping and gets too little time; `locked` accepted ±50 ps | `benches/loop_tran.py` (GEARS): Kp 32, 8, 1 and Ki 1/32, 1/4, 1/32 LSB for 96, 50 and on, gears 1 and 2 at Kp/Ki 32, chosen with `tools/gear_sketch.py`; `locked` needs the flag held, lol 0 and the phase within 15 ps over the window after the flag | `loop_tran` at tt, ss and ff: `loop_locks` (see the README's table) | partly: the gears from the model and the flag held for three windows are not done (pending `A`) |
| B | the fine bank's slow memory | — | a `dco_step` bench | not built: pending `B` |
| C | the loop bench restores voltages, not charge; K_DCO read inside B's tail | — | the loop bench from an oscillating DCO | not built: pending `C` |
| D | the start-up margin leaves out the pair's gds | — | `startup_margin` with gds/2 in the loss | not done: pending `D` |
| E | the current DAC's filter passes its noise | — | its share among the jitter sources | not built: pending `E` |
| F | the detector is slow at ss; its offset has no row; the receiver's coupling moves the reference edge | — | `bbpd_tau` at ss, an offset row with 30 samples, the phase error set after the receiver settles | not done: pending `F`, `bbpd_tau`, `bbpd-offset` |
| G | the whole-loop bench is too slow | `benches/loop_tran.py`: quicker gears, one settling run, one alignment run, an unlocked run ends at 320 decisions | the bench's time in the CI run | partly: still over 25 minutes a corner (pending `loop_tran-time`) |
| H | a walk's recovery gear is chosen by Kp, its error is in I | — | the logic bench's walk case at the loop's gears | not done: pending `H` |
| I | lol fires on slow drift; no walk before lock | — | the R10 ramp at the smallest and largest fine steps | not done: pending `I` |
| J | the fine-word crossing tears after ck200 stops | — | a logic case that stops ck200 at each phase | not done: pending `J` |
| K | coverage says more than it checks | — | expression coverage; walk and ramp at the loop's gears | not done: pending `K` |
