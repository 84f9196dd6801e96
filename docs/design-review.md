# Design review table

The findings of the plan's design review (R1 to R10, design review of the plan), and the cases of the
second review of the plan (S1, S2), each with the test or run that shows it fixed and its state. A
finding whose part is not built yet stays in `signoff/pending` under its key (no colon). "Run" names
the bench of `signoff/baoret.toml` and its figure; the figures themselves are in the README's table,
with the run that made them.

| id | finding (short) | fixed in | shown by | state |
|---|---|---|---|---|
| R1 | div8 frozen or lost during band search; unused Johnson states never rejoin | `cells/div8.spice`: reset asserted asynchronously, released on its clock; self-correcting ring. `rtl/band_search.sv`: a divider count that does not move, or an illegal state, is 'no DCO'; `rtl/seq.sv` retries once with the current code raised by one, then cal_fail with cause 1 | `div8` bench: all 16 power-up states, rows `div8_self_correcting` (edges to the ring ≤ 4) and `div8_states_failed` (0) at every corner; `logic` bench cases ip_nodco_retry, ip_nodco_fail, ip_div_illegal, ip_nodco_ib7 | shown |
| R2 | band-search error exceeds the fine range | `rtl/band_search.sv`: binary search, then the nearer of the two bands around 3.2 GHz; W and the settle count latched at the start | `logic` bench cases ip_search_nearer (six placements of 3.2 GHz between bands, the range ends included) and ip_w_mid (W written in mid-search); the model's band-search residual over 20 seeds against the fine half-range, printed by the `loop` bench (`search_residual_mhz`, `fine_half_range_mhz`; `model/cases.py`, `tests/test_model_cases.py`): 6.26 against 18.48 MHz at tt, 1.48/18.55 at ss, 0.65/18.48 at ff in the CI run of 7cb80a1 (23 Dec) | shown: the model's residual inside the half-range at every corner |
| R3 | binary fine code against thermometer lines | `rtl/fine_dec.sv` (registered thermometer and binary lines) | `logic` bench case fine_dec (all 256 codes, 1024 checks); `dco` bench drives the bank through rtl/fine_dec.sv (Icarus) and the `fine_monotonic` row at every corner | shown |
| R4 | a whole-LSB proportional step fixes the bandwidth near 11 MHz | `rtl/dsm.sv`: four fractional bits, first-order ΣΔ at 200 MHz on one unit; `dco_fine` has the ΣΔ unit | `logic` bench case sd_mean (mean against word over 1,000 cycles, every fraction); ΣΔ in the loop in `loop_tran` | built and in the loop; the bandwidth figure comes with the model: pending `R4` and the `loop_bandwidth` row |
| R5 | tank DC level overstresses the fine bank and the pair | top-fed core, fine bank behind coupling MIMs at vbf, coarse plates pulled to vss | `device_voltage` row at every corner (every terminal pair, bulk included, highest current code) | see the README's table |
| R6 | start-up margin read on the wrong conductance | margin = (gm/2) ÷ G_diff of the loaded tank from an .ac | `startup_margin` row at every corner | see the README's table |
| R7 | coarse range leaves no room for spread | coarse bank sized for about 2.89–3.52 GHz nominal | `coarse_inner_low`, `coarse_inner_high`, `coarse_overlap` at every corner | see the README's table |
| R8 | a bare MOS unit steps too far at the top band | fine units behind the coupling MIM | `fine_step`, `fine_monotonic` at every corner, top, middle and bottom bands | see the README's table |
| R9 | flags freeze when the reference stops | `cells/ref_rx.spice` has hysteresis; `rtl/ref_monitor.sv` drops lock within 4 ck200 cycles of a missing reference edge and sets ref lost (status); relock through ALIGN when it returns | a ref_rx run with no input that counts no edges (`ref_rx_no_edges`); `logic` bench cases ip_ref_stop (reference stopped for 1 µs in lock) and ip_ref_stop_search | shown |
| R10 | drift in lock raises a false loss of lock | `rtl/lock_detect.sv`: walk near a rail with I moved by the coarse step in the same cycle, walks judged at every window end, locked or not; lol on \|Σe\| > lol_thr, where lol_thr is the bias the integral follows (N·slew/Ki; default 96 of 128), or an impossible walk | `logic` bench cases ramp_r10_ki2_1_32, ramp_loop_86k/225k, ramp_arch_86k/225k (−12 MHz in 100 µs at the smallest and largest fine steps) hold lock; ramp_beyond_86k (60 MHz in 100 µs) raises lol; ramp_r10_ki2_1_256 loses lock (a listed miss: the integral slews at most 5.5 MHz in 100 µs); the model's 12 MHz in 100 µs ramp from lock, both ways, printed by the `loop` bench (`drift_lock_held`, `drift_walks`, `drift_lol`): held, no lol at tt and ss | the model's ramp at ff waits for a seed that locks there (pending `R10`) |
| S1 | the integer and fractional parts of the fine word reach the bank at different times | `rtl/dsm.sv`: the whole 12-bit word crosses into the ck200 domain through the toggle-qualified holding register (two alternate source buffers); ft, fb and fd switch on the same ck200 edge, 10–15 ns after the ref_clk edge, so the loop latency is two reference cycles (D = 2), not one | `logic` bench case crossing (six ck200 phases, 3,702 checks); `loop_tran` runs with it ; `model/lock.py` and `model/linear.py` carry D = 2 and the 10–15 ns capture (tests/test_model.py) | shown |
| S2 | a coarse walk in LOCKED makes a step the last gear cannot hold | `rtl/pi_filter.sv`, `rtl/lock_detect.sv`: on the walk's edge the gear goes up to one whose Kp exceeds the ~8-code step error (gear 1 when Kp1 ≥ 16 LSB, else gear 0), is held for its gear time and gears down; the Σe window restarts, and the first window back is not judged for lol | `logic` bench case walk (40 checks); the model's 24 MHz in 100 µs walk, both ways, printed by the `loop` bench (`walk24_*`): held at ss, lol at tt (failures 62) | fixed in the logic; the model's walk loses lock at tt and is not run at ff (pending `S2-model`) |

Cases S1 and S2 were found by reading the plan and the specification; both held for the plan as written
(S1: the plan let the integer lines switch one tcq after the reference edge and the fraction 10–15 ns
later; S2: the plan moved I by a fixed register value with the last gear's Kp of 1/4 LSB).

## Review of the first loop (A to K)

The findings of the first loop's review (design review, Review of the first loop), filed with the issue
of the whole logic and the model. Each stays in `signoff/pending` under its letter until its test or run
shows it fixed.

| id | finding (short) | fixed in | shown by | state |
|---|---|---|---|---|
| A | the last gear collapses the damping and gets too little time; `locked` accepted ±50 ps | `benches/loop_tran.py`: `locked` needs the flag held with lol 0 for three lock windows inside ±15 ps, and the run ends three windows after the flag; `model/lock.py`: ALIGN's error over the divider's release range (−1.0 to +2.5 ns); `model/gears.py` picks one set from the three corners' measured tables (damping across each shift, the last gear's bandwidth and phase margin, R10's slew, 20 seeds, residual runs from both ends of ALIGN's range, 48 margin runs of fine gain, start and capture delay); `rtl/regs.sv`: the register defaults are its pick (the gears kept, T0 160 → 255, T1 96 → 160; failures 64) | `loop_tran` at tt, ss and ff (`locked`, `final_phase_error_ps`) on the product's logic (`baoret_logic` in d_cosim) with the register-default gears, presets and window written through the register port; the `loop` bench (the model from reset at the register defaults) | shown: locked at tt, ss and ff in the CI run of 7cb80a1 from ALIGN's 1.99, 1.30 and 1.24 ns (lock 5.11, 4.79 and 5.11 µs; the largest error over the three held windows 6.86, 6.07 and 7.26 ps); at T0 160, T1 96 not locked from the same errors (CI run of bbbe744, failures 63); the lock window 32 and the other stand-ins of pending `loop_tran-standins` |
| B | the fine bank's slow memory | `cells/dco_fine.spice`: the bias resistors at the architecture's least (59 kΩ) | `dco_step` bench: fine by 1 and 16, the ΣΔ duty by 1/4, coarse by one band, from fine 128, with v(fp) and v(vbf); own row `fine_late_frac` (≤ 0.1) at every corner | partly: from fine 224 at ss the share sits at the limit (pending `B`) |
| C | the loop bench restores voltages, not charge; K_DCO read inside B's tail | `benches/loop_tran.py`: the loop restarts (uic) from the full stored state of a DCO settled 0.8 µs at fine 128 (node voltages and the coil's currents), then held 0.3 µs at its presets; K_DCO read 0.4 µs after a 32-code step | `loop_tran` figures `k_dco_khz` beside `k_dco_early_khz`, `settle_drift_khz`, `preset_drift_khz` at every corner | shown |
| D | the start-up margin leaves out the pair's gds | `benches/dco.py`: (gm/2) ÷ (G_tank + gds/2) at the same operating point; `cells/dco_core.spice`: the DAC's base 124 units (3.1 mA), steps 2, 4, 8 units (code 7 at 3.45 mA) | `startup_margin` at every corner | shown |
| E | the current DAC's filter passes its noise | `cells/dco_core.spice`: the mirror-gate filter near 100 kHz with its bypass (review T2) | `noise` bench: the tail current's share j_tail_fs, with df/dI measured in the same run, at tt, ss and ff; the loop bench's jitter sources j_dac_ps and j_bias_ps (own runs of 24 Dec on the drawn block with the filter: 0.022 and 0.071 ps at tt, 0.0037 and 0.011 at ss, 0.077 and 0.366 at ff; jitter 0.757, 0.776 and 0.867 ps) | the filter built (T2); df/dI itself is T1's (pending `E`, `T1`) |
| F | the detector is slow at ss; its offset has no row; the receiver's coupling moves the reference edge | `cells/bbpd.spice`: LVT latch nfets, tail 4 µm, pair 2 µm, shorting device 4 µm, front inverters 3/6 µm at L 0.29, the latch's outputs buffered into a NOR SR latch (no hysteresis); `benches/offset.py`; `benches/loop_tran.py`: the receiver starts settled for the shifted reference | `bbpd_tau` at ss, `bbpd_decides` and the threshold (`bbpd_threshold_ps`, within 1.5 ps of the first cut's over corners) and `bbpd_hysteresis_ps` in the blocks bench; own row `bbpd_offset` (σ over 30 mismatch samples ≤ 5 mV); `loop_tran` figure `rx_drift_fs_per_cycle` | shown |
| G | the whole-loop bench is too slow | `benches/loop_tran.py`: a restart from a stored state in place of the 1.5 µs settling runs, a 15 ps step (failures 114; 10 ps before it, which at tt against 6.25 ps put the lock time one window apart and the largest phase error after the flag 0.4 ps apart), no reference ramp, hold or re-alignment | the bench's minutes in the CI run (`.ci/run` prints each bench's core-minutes, `tools/bench_minutes.py`); KLU (same waveforms within 40 nV on a 76 ns piece at tt), the preset run folded into the loop run, no align0 run | partly: 27, 31 and 33 minutes at tt, ss and ff at 15 ps with the bench's gear times T0 240, T1 64 (own `signoff sim` runs, 25 Dec); 38–66 minutes a corner at the product's T0 255, T1 160 at 10 ps (pending `loop_tran-time`, `bench-time`) |
| H | a walk's recovery gear is chosen by Kp, its error is in I | `rtl/pi_filter.sv`: on a walk, gear 1 if Kp1 ≥ 8 codes, else gear 0, held max(gear time, (3·Kp + 8 codes)/Ki) decisions (128 at the loop bench's gears) | `logic` bench cases walk and ramp_* at the loop bench's gears: the integral's error after the recovery 0.03–0.42 codes (0.90–1.93 with the first loop's rule, in a run of the same cases before the change, run folder not kept) | shown |
| I | lol fires on slow drift; no walk before lock | `rtl/lock_detect.sv`: walks judged out of lock too (a failed walk sets cal_fail, and lol only if locked); lol_thr is the bias the integral follows | `logic` bench cases lock (preset near a rail: one walk out of lock, then lock), ramp_loop_86k/225k, ramp_arch_86k/225k, ramp_beyond_86k | shown; ramp_r10_ki2_1_256 stays a listed miss (no drift path) |
| J | the fine-word crossing tears after ck200 stops | `rtl/dsm.sv`: the ck200 synchroniser, accumulator and fd clear on rst_n & div_rst_n through a ck200 reset synchroniser, and a capture needs two samples taken since the restart (arming); the held word and fine_dec's lines keep their codes (clearing them would step the bank by up to 128 codes in ALIGN) | `logic` bench case div_stop (ck200 stopped at 4 points × 7 restart phases: no torn capture; the first loop's dsm gave 2 torn captures and the clear without arming 5, in runs of the same case before the change) | shown |
| K | coverage says more than it checks | the rules written as `always_comb` blocks, which Verilator's `--coverage-expr` counts; `coverage_pct` stays lines and branches | `logic` bench figure `coverage_expr_pct` (own row `logic_coverage_expr`, ≥ 90 %); walk and ramp cases at the loop bench's gears | shown |

## Review of the loop at every corner (T1 to T13): what issue 6 built of it

The findings are filed with their own issue (issue 13); each stays in `signoff/pending` under its key.
T6 and T10 were built with issue 6's loop benches; issue 13 builds the rest (rows below as each lands):

| id | finding (short) | fixed in | shown by | state |
|---|---|---|---|---|
| T6 | `lock_time_us` printed the run's length for a seed that never locked | `benches/loop.py`: a figure only when all 20 seeds lock (`model/lock.py` seed_run); `seeds_locked`, `lock_time_locked_max_us`, and each failing seed's reason in the log | `loop` in the CI run of 7cb80a1 (23 Dec): no `lock_time_us` at tt (18 of 20 seeds) and ff (0 of 20), 16.73 µs at ss (20 of 20), each failing seed's reason in the log | shown |
| T10 | `model_agreement` can't discriminate (a hand-wired logic subset) | `benches/loop_tran.py`, `benches/cosim/baoret_cosim.sv`: `baoret_logic` itself, presets and window through the register port, div_count on div8's state, the logic's div_rst on div8; `lock_windows`, `lock_windows_model`, `fine_rms_diff_codes` printed | `loop_tran` at tt, ss and ff in the CI run of 7cb80a1: `lock_time_error_pct` 6.2, 0.0 and 6.3 %; windows to lock 2.97 against the model's 4.00 at tt, 1.97/2.00 at ss, 2.97/2.00 at ff; since 24 Dec the model takes the detector's threshold from the run's decisions (`detector_offset_ps`): tt misses since the coupled coil, 27.3 % in the CI run of 793e4a5 (13.9 windows against 5); its cause, switching fine lines speeding the tank up (half the bench's 10 ps step, half the bank's edge charge), in failures 106; with the mirror-gate filter (T2) in, 0.0 % at tt and 13.0 % at ff in the CI run of 45960ef (each locked at 3.681 us), ss past its 60-minute time-out there | partly: the stand-ins (`loop_tran-standins`), a corner without a figure whenever its run passes the time-out (`baoret:spec:model_agreement`) |
| T11 | cal_fail survives everything but rst_n | `rtl/seq.sv`, `rtl/lock_detect.sv`, `rtl/loop_core.sv`, `rtl/baoret_logic.sv`: every new start (enable rising, MANUAL's exit, each through RESET to BIAS) clears the sequencer's cal_fail and cause and, through `flag_clr`, lock_detect's lol and cal_fail; the flags stand through enable 0 and MANUAL so they can be read there | the logic bench's cases `ip_new_start_enable` and `ip_new_start_manual` (a failed walk, then a new start, then lock with cal_fail 0), own `signoff sim` run of the logic bench, 24 Dec: failures 0 | shown |
| T12 | the logic's failures row can't fail | `tb/tb_logic.sv`, `benches/logic.sh`: the listed miss `ramp_r10_ki2_1_256` keeps running and counts in `listed_miss_failures` (its own pending key); `failures` counts every other check and binds `logic_failures` | own run of the logic bench: failures 0, listed_miss_failures 3 | shown |
| T13 | what the logic bench leaves out | the lock, lol, walk and ramp cases with the frequency check on (baoret_logic ties fcheck_en to 1; the bench drives a divider state through div_count), the walk case at the register defaults; `rtl/pi_filter.sv`'s gear selection and walk adjustment as if/case in always_comb; the band-search cases count a lock over 20 us as a failure; `baoret_logic`'s declarations before use, and `benches/logic.sh` elaborates the top with Icarus first (exit 3 if not); `tb/band_tables.svh` from `tb/band_tables.py` (`make band_tables`) on the clean clone's CI run of c9c3a6b | own run of the logic bench: failures 0, coverage 99.54 %, expression coverage 99.14 %, mirror 0 mismatches in 11 traces; `logic.sh` on the old top exits 3 (own run on a copy); `make band_tables` rewrote the committed tables unchanged | shown |
| T5 | the coil's halves uncoupled (k = 0) | `cells/coil_pi.spice`: the halves coupled at k = 0.6 of a half's whole series inductance at 3.2 GHz (chosen in the 0.5-0.7 of a centre-tapped spiral; no field solver here), between fixed parts so that the corner terms leave M alone; the differential 2.000 nH and Q 9.995 at tt unchanged to seven digits; the common-mode inductance 0.50 -> 0.12 nH (an .ac of the model) | own `signoff sim` runs of the DCO bench at tt, ss and ff and the tank bench at ss on the extraction (24 Dec): every figure within tens of kHz (the ff fine step through the corrected fit, failures 97: 275.58 -> 282.87 kHz); own transients at band 32, fine 128: the trough of tp 16.1 -> 16.0 mV (tt), -18.4 -> -18.9 mV (ff), ct 51.7 -> 45.2 mV peak-to-peak | shown; the trough did not move: the centre tap is current-fed, so the coil's own drop at twice the carrier was 1.1 mV; the trough is T1's (failures 98) |
| T7 | the lock runs step a noisier DCO than the jitter figure integrates | `model/noise.py` (Spectrum, time_error_sequence: white Gaussian noise shaped by the square root of the measured S_x in one FFT, seeded), `model/linear.py` (dco_spectrum, the sources the jitter integrates), `model/lock.py` (Dco.noise), `model/gears.py`, `benches/loop.py` | `tests/test_dco_noise.py` (the generated spectrum within 0.5 dB a third of a decade, 0.25 dB over 10 kHz to 50 MHz); the loop bench at tt, ss and ff (own runs, 24 Dec): 378, 75 and 1331 fs a cycle against the white walk's 984, 165 and 3323 | shown |
| T9 | the start-up floor is 13.86 us | `rtl/regs.sv` SEARCH [3:2] the first four trials' window (64), [1:0] the last two trials', code 0's and the final pair's (128), settle [7:4]; `rtl/band_search.sv` latches both and counts the final pair's early member again over the late window; `model/lock.py` counts the RTL's edges and windows; `benches/loop.py` reads the fields | the logic bench's `bs_windows`, search-length checks and `ip_search_*` (own run); `tests/test_search_windows.py`; the loop bench's model part on own runs' tables (24 Dec): worst of 20 seeds 19.70 us at tt, 15.96 at ss (20.57 and 16.73 before), the floor 13.30 us | partly: the 15 us aim, the calibration not built (pending `T9`, `search-residual`) |
| T2 | the mirror-gate filter doesn't filter (0.8 pF on the diode's node: a pole near 80 MHz); bias and DCO on one enable | `cells/dco_core.spice`: the diode's gate drives the DAC units' gates through RF (res_xhigh_po 0.35 x 12 um, 88 kOhm at tt) with CF (24 pfet 10/10 gates to vdd, about 16 pF, the units' gates about 2 more): a pole near 100 kHz; an nfet bypass (1/0.15) across RF on the new pin `fast`; drawn in the floor plan's filt_cap (`layout/dco_core.tcl`, `layout/dco.tcl`; the dco sign-off's drc and lvs PASS, own run of 24 Dec). `rtl/seq.sv`: `fast` 1 from reset through RESET, BIAS and DCO_START (again on a no-DCO retry), 0 from the edge that leaves DCO_START (into BAND_SEARCH, or ALIGN on the preset path), in every later state and in MANUAL. `cells/pll_top.spice`: bias_en, dco_en and fast are three pins; `loop_tran` drives fast from the logic | the logic bench's `ip_fast` (every cycle of every whole-IP case, own run of 24 Dec: 0 failures, coverage 99.54 %); the loop bench (own `signoff sim` runs of 24 Dec on the drawn block): jitter 0.757, 0.776 and 0.867 ps at tt, ss and ff (1.567, 0.793 and 29.13 before), every seed locks at ff (0 of 20 before), lock_time 14.58, 15.96 and 21.08 us (19.70 and 15.96 at tt and ss before); `loop_tran` at ff locked at 3.681 us, the model 13 % off; the clean clone's CI run of 45960ef reads the same loop bench figures, and `loop_tran` at tt locked at 3.681 us, 0.0 % off (5.281 us, 27.3 % before); the drift when the bypass opens (own decks at tt, ss and ff, not a bench): 0.13-1.06 MHz over the first band-search step against a quarter fine step, 0.08-0.67 MHz of it the opening's own (failures 108) | built; the drift misses: pending `T2` |

## Review of the drawn DCO (V1 to V3)

Filed with issue 18 (design review, Review of the drawn DCO). Each stays in `signoff/pending` under its key
where it is open.

| id | finding (short) | fixed in | shown by | state |
|---|---|---|---|---|
| V1 | the merged extraction drops the resistors' multiplicity | `tools/merge_parallel.py`: only equal lines of the kinds shown to scale by m (the three MOS kinds and the MIM), resistors one line each, no averaged areas, no source-for-drain merges; `benches/merge_check.py`, the block's row `merge_admittance` (raw against merged tank admittance, bands 0/31/32/63, fine 0/255, 3.0-3.4 GHz, two current codes, real and imaginary part each within 0.1 %); the spur bench's work-round of failures 75 withdrawn | own runs of the merge bench on issue 7's layout: the old merge 53.1, 146.9 and 6.95 % off at tt, ss and ff, the new 2.7e-7, 7.3e-7 and 0.0073 %; 8 copies against m=8 equal to 10 digits for each merged kind, 145.22 against 18.15 uA for the resistor; the band 32 → 0 step at ff within 4 MHz of settled from 6 ns (failures 76, 77); own runs of the merge bench on issue 18's layout: 3.1e-7, 0.035 and 0.00026 % at tt, ss and ff | shown |
| V2 | the trunks carry the tank's current 78-394 um on 6 um of met4 | `layout/dco*.tcl`: the coil lands on the pair, the coarse bank folded below it, the fine bank above, met4 and met5 strapped 12-32 um wide, the longest run 106.3 um (108 mOhm typical, against 3.1 Ohm); `tools/trunk_ladder.py` and every DCO deck: each net's worst path in series between the coil and the block, the kit's metal at the corner's sheet value and temperature | own `signoff run signoff/dco.toml` of the final tree: SIGNOFF PASS (drc, lvs, drawn_range 182.07/114.13/103.51 MHz, merge_admittance); `startup_margin` with the trunks counted: 3.351, 2.056 and 4.724 at tt, ss and ff (the DCO bench's own code on the band tables of the clean clone's CI run of c9c3a6b, after failures 88) ; the coarse bank's on-state Q as the tank sees it, the trunks' worst path included (`benches/tank.py`'s coarse_q run, `benches/dco_coarse_q.sp`: the bank cut from the extraction, each bit and the whole bank on, 3.2 GHz; own row `coarse_q_on` >= 40 in the block's sign-off): lowest 88.06, 50.73 and 157.69 at tt, ss and ff (the whole bank; bit 5 alone 104.9, 60.9, 185.8), an own `signoff run signoff/dco.toml` of issue 18's last tree, SIGNOFF PASS | partly: the trunks lumped as the worst path (pending `dco-rc`) |
| V3 | CI runs past what two cores allow; a time-out longer than CI | `tools/bench_minutes.py` and `.ci/run`: every bench's time-out printed and any over 60 minutes fails CI; the budget printed is 150 core-minutes; loop_tran's gear times and window through the register port (T0 240, T1 64, WIN 16) and xtrtol 7; offset, spine, blocks and the loop bench cut with their figures within a tenth of their margins | own runs of each bench before and after (pending `*-time` rows); the clean clone's CI run of c9c3a6b: 392.2 core-minutes, loop_tran locked at tt, ss and ff within its 60 minutes ; the clean clone's CI run of e57bf30 (24 Dec): 410.0 core-minutes, and loop_tran at tt past its 60-minute time-out (failures 101) | open: the benches' sum is over 150, and loop_tran at tt sits at its cap, past it whenever CI loads the machine (pending `bench-time`, `loop_tran-time`, and `baoret:spec:loop_locks`, `baoret:spec:loop_power` for tt's missing figures) |

## The crossings of the supply and temperature ranges (issues 27, 28 and 32)

The specification's ranges (The requirement: 1.8 V ±5 %, −40 to 125 °C) crossed with typical, slow and
fast devices, beyond the three sign-off corners; each fault keeps its row at −40 °C and 1.71 V.

| id | finding (short) | fixed in | shown by | state |
|---|---|---|---|---|
| I27 | bias stuck near 1 µA at −40 °C, 1.71 V: its kick shunted the core; no DCO | `cells/bias.spice`: the kick pulls vp to vss | `start` bench: bias_starts_cold, osc_starts_cold at tt, ss, ff | shown in the CI run of d23764d (tank 0.780, 0.544, 0.936 V) |
| I28 | dco_buf and the first TSPC lose the tank at ss, 1.71 V, −40 °C (÷6) | `cells/dco_buf.spice`, `cells/div2_tspc.spice`: low-threshold devices | `divchain_dco` bench: divider_cold_tspc at tt, ss, ff | shown in the CI run of d23764d (4.01, 3.92, 4.00); div8 there: I32 |
| I32 | div8 stuck in reset, ÷9-10, at ss, −40 °C, 1.71-1.75 V: ratioed writes against keepers | `cells/div8.spice`: clocked keepers | `div8` bench at −40 °C, 1.71 and 1.75 V, 800/900 MHz; divider_cold_div8 | shown in own signoff sim runs of 26 Dec (/work/runs/dcd_tt, dcd_ss, dcd_ff: 7.966, 7.945, 7.975) |
| I33 | last gear over 10 MHz once the filter quieted the DCO | `rtl/pi_filter.sv`: half-step Kp; GEAR2 Kp 3/8, GEAR1 Kp 8 LSB | `loop` bench: loop_bandwidth, tt, ss, ff | shown in own signoff sim runs, 27 Dec (9.12, 6.66, 6.34 MHz) |

