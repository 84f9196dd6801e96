# Baoret

Baoret is a 3.2 GHz integer-N bang-bang digital PLL on SKY130 at 1.8 V (±5 %, −40 to 125 °C), designed at
transistor level. It clocks the network-on-chip fabric of a switch chip and feeds a four-endpoint clock
spine with an 800 MHz tap. A 100 MHz crystal reference goes through an AC-coupled receiver to a
StrongARM bang-bang detector; a proportional-integral digital filter with gear shifts, a ΣΔ on the fine
word's fraction and a lock detector drive an NMOS-only LC DCO (a pi-model coil of Q 10 outside the block,
a 6-bit MIM coarse bank and an 8-bit switched-MOS fine bank); the DCO is divided by 32 (TSPC ÷2, TSPC
÷2, Johnson ÷8) back to the detector. A CML buffer gives the 3.2 GHz output.

The work so far (specification, The requirement; architecture, Order of work, steps 1 and 2): every
analog block in first-cut transistors; the whole logic in synthesisable SystemVerilog (sequencer, band
search, register block, reference monitor, filter, lock detector, ΣΔ); the phase-domain model under
`model/`; the whole loop closed in ngspice with the product's logic in co-simulation; the detector-and-bank spur bench;
and the one layout (step 3): the DCO's active part drawn as one block, `dco`, from whose extraction every
bench simulates the oscillator (The drawn DCO, below). Nothing else is drawn or polished yet; what is not
met or not built is listed in `signoff/pending`, which CI prints.

## Block diagram

```
 ref_in ─50 Ω─┬─2 pF                ref_clk 100 MHz
  0.8 Vpp     └─► ref_rx ─────────────┬──────────────────────────► logic (ref_clk): pi_filter · lock_detect
                 (hysteresis)         ▼                                  │ coarse[5:0]     │ fine word 8.4
                 div_p/div_n ──► bbpd (StrongARM, SR latch, ── bb ──────►│                 ▼
                  100 MHz        retime on ref_clk fall)                 │   dsm (ck200): holding register,
                      ▲                                                  │   ΣΔ, fine_dec ─► ft[14:0] fb[3:0] fd
   div8 (Johnson ÷8) ◄─ 800 MHz ─ div2_tspc ◄─ 1.6 GHz ─ div2_tspc ◄─ dco_buf ◄─┐ tp/tn
     └─ ck200 ─► dsm          └─► spine (H-tree) ─► ep[3:0]                     │
  bias ─► ibias_dco ibias_cml vbf                                               │
  coil_pi ∥ dco_core (top-fed NMOS pair) ∥ dco_coarse ∥ dco_fine ◄─ codes ──────┘
                             tp/tn ─► cml_buf ─► out_p/out_n (3.2 GHz, 200 fF each)
```

## Results

Every figure in the table comes from the clean clone's CI run of d23764d on 2026-12-25 (`bash .ci/run` on
a clean clone, HOME set to an otherwise unused folder, 8 cores; 22:04-23:10 UTC, 3992 s, one own run (the
loop bench at ff) sharing the machine for its first 22 minutes). `.ci/run` exited 0: the drawn block's
sign-off SIGNOFF PASS, the unit tests 61 passed and 2 listed misses. The loop's sign-off ended in SIGNOFF
OPEN (45 of 56 items passed, every failure on the pending list). Every corner of `loop_tran` locked within
its time-out. The rows `bias_starts_cold`, `osc_starts_cold`, `divider_cold_tspc` and `divider_cold_div8`
run at −40 °C and 1.71 V, as their figure column says. The table is made by `tools/results_table.py` from
that run's report (a stretch row gates nothing; a row with a corner that gave no value shows none). The
benches' run time is in State. Issue 32 changed div8 after that run: the table's div8, divider-chain and
loop rows are that run's, from the div8 before it; the mend's own runs and its new rows (`div8_release`,
`div8_reset_async` and the `div8_*_cold` rows) are in State.

| row | figure | limit | tt | ss | ff | state | run |
|---|---|---|---|---|---|---|---|
| coarse_inner_low | dco.inner_fmin_ghz (GHz) | ≤ 3.12 | 2.938 | 2.786 | 3.016 | met | CI run of d23764d |
| coarse_inner_high | dco.inner_fmax_ghz (GHz) | ≥ 3.28 | 3.494 | 3.394 | 3.506 | met | CI run of d23764d |
| coarse_overlap | dco.overlap_min_pct (%) | ≥ 25 | 60.39 | 46.05 | 70.65 | met | CI run of d23764d |
| fine_step | dco.fine_step_max_khz (kHz) | ≤ 300 | 217.8 | 188.3 | 284.3 | met | CI run of d23764d |
| fine_monotonic | dco.fine_step_min_khz (kHz) | ≥ 0 | 94.92 | 79.39 | 99 | met | CI run of d23764d |
| startup_margin | dco.gm_margin | ≥ 2.0 | 3.356 | 2.059 | 4.733 | met | CI run of d23764d |
| device_voltage | dco.device_v_max (V) | ≤ 1.98 | 1.812 | 1.723 | 1.907 | met | CI run of d23764d |
| coil_budget | dco.coil_q | ≤ 10.0 | 9.995 | — | — | met | CI run of d23764d |
| ref_spur | spur.ref_spur_dbc (dBc) | ≤ -40 | -66.08 | -65.98 | -65.41 | met | CI run of d23764d |
| spine_skew | spine.skew_ps (ps) | ≤ 15 | — | 4.368 (30 samples) | — | met | CI run of d23764d |
| spine_skew_stretch | spine.skew_ps (ps) | ≤ 8 | — | 4.368 (30 samples) | — | stretch (gates nothing) | CI run of d23764d |
| spine_duty_low | spine.duty_min_pct (%) | ≥ 46 | 49.18 (30 samples) | 49.07 (30 samples) | 49.36 (30 samples) | met | CI run of d23764d |
| spine_duty_high | spine.duty_max_pct (%) | ≤ 54 | 51.45 (30 samples) | 52.45 (30 samples) | 50.91 (30 samples) | met | CI run of d23764d |
| spine_power | spine.power_mw (mW) | reported | 3.173 | 3.064 | 3.325 | stretch (gates nothing) | CI run of d23764d |
| lock_time | loop.lock_time_us (us) | ≤ 20 | 14.58 | 15.96 | 21.08 | pending | CI run of d23764d |
| jitter | loop.jitter_rms_ps (ps) | ≤ 2.0 | 0.756 | 0.775 | 0.8656 | met | CI run of d23764d |
| jitter_stretch | loop.jitter_rms_ps (ps) | ≤ 1.5 | 0.756 | 0.775 | 0.8656 | stretch (gates nothing) | CI run of d23764d |
| loop_bandwidth | loop.bandwidth_mhz (MHz) | ≤ 10 | 13.46 | 12.6 | 11.26 | pending | CI run of d23764d |
| loop_locks | loop_tran.locked | ≥ 1 | 1 | 1 | 1 | met | CI run of d23764d |
| model_agreement | loop_tran.lock_time_error_pct (%) | ≤ 25 | 4.32 | 25.02 | 9.49 | pending | CI run of d23764d |
| loop_power | loop_tran.power_mw (mW) | ≤ 18.5 | 11.88 | — | — | met | CI run of d23764d |
| model_worked_jitter | model.worked_jitter_ps (ps) | ≥ 1.482 and ≤ 1.663 | 1.573 | — | — | met | CI run of d23764d |
| model_worked_fom | model.worked_fom_db (dB) | ≥ 176.9 and ≤ 177.9 | 177.3 | — | — | met | CI run of d23764d |
| logic_failures | logic.failures | ≤ 0 | 0 | — | — | met | CI run of d23764d |
| logic_coverage | logic.coverage_pct (%) | ≥ 90 | 99.54 | — | — | met | CI run of d23764d |
| flow_setup | flow.setup_slack_ns (ns) | ≥ 0 | — | — | — | pending | CI run of d23764d |
| flow_hold | flow.hold_slack_ns (ns) | ≥ 0 | — | — | — | pending | CI run of d23764d |
| flow_drc | flow.drc_violations | ≤ 0 | — | — | — | pending | CI run of d23764d |
| flow_lvs | flow.lvs_errors | ≤ 0 | — | — | — | pending | CI run of d23764d |
| flow_antenna | flow.antenna_violations | ≤ 0 | — | — | — | pending | CI run of d23764d |
| logic_power | flow.power_mw (mW) | ≤ 1.5 | — | — | — | pending | CI run of d23764d |
| bias_starts | blocks.bias_starts | ≥ 1 | 1 | 1 | 1 | met | CI run of d23764d |
| bias_dco_current | blocks.bias_i_dco_ua (uA) | ≥ 40 and ≤ 60 | 49.08 | 51.62 | 49.21 | met | CI run of d23764d |
| bias_cml_current | blocks.bias_i_cml_ua (uA) | ≥ 40 and ≤ 60 | 49.99 | 52.7 | 50.05 | met | CI run of d23764d |
| bias_supply | blocks.bias_i_ma (mA) | ≤ 0.3 | 0.1158 | — | — | met | CI run of d23764d |
| ref_rx_no_edges | blocks.rx_edges_no_ref | ≤ 0 | 0 | 0 | 0 | met | CI run of d23764d |
| ref_rx_duty | blocks.rx_duty_pct (%) | ≥ 45 and ≤ 55 | 49.44 | 49.11 | 49.78 | met | CI run of d23764d |
| ref_rx_supply | blocks.rx_i_ma (mA) | ≤ 0.3 | 0.2505 | — | — | met | CI run of d23764d |
| bbpd_decides | blocks.bbpd_correct | ≥ 1 | 1 | 1 | 1 | met | CI run of d23764d |
| bbpd_tau | blocks.bbpd_tau_ps (ps) | ≤ 30 | — | 28.06 | — | met | CI run of d23764d |
| bbpd_offset | offset.offset_mv (mV) | ≤ 5 | — | — | — | met | CI run of d23764d |
| bbpd_supply | blocks.bbpd_i_ma (mA) | ≤ 0.2 | 0.01238 | — | — | met | CI run of d23764d |
| cml_swing | cml.cml_peak_mv (mV) | ≥ 300 | 327.4 | 315.8 | 327.8 | met | CI run of d23764d |
| cml_supply | cml.cml_i_ma (mA) | ≤ 2.5 | 2.444 | 2.387 | 2.488 | met | CI run of d23764d |
| divider_toggles | divchain.toggles | ≥ 1 | 1 | 1 | 1 | met | CI run of d23764d |
| dco_buf_supply | divchain.i_dco_buf_ma (mA) | ≤ 1.0 | 0.3115 | — | — | met | CI run of d23764d |
| div2_supply | divchain.i_div2a_ma (mA) | ≤ 0.6 | 0.2162 | — | — | met | CI run of d23764d |
| div8_supply | divchain.i_div8_ma (mA) | ≤ 0.3 | 0.102 | — | — | met | CI run of d23764d |
| div8_duty | divchain.duty_div_p_pct (%) | ≥ 48 and ≤ 52 | 50.95 | 51.39 | 50.54 | met | CI run of d23764d |
| ck200_duty | divchain.duty_ck200_pct (%) | ≥ 48 and ≤ 52 | 49.59 | 49.72 | 49.56 | met | CI run of d23764d |
| fine_late_frac | dco_step.fine_late_frac | ≤ 0.1 | 0.0781 | 0.1173 | 0.2799 | pending | CI run of d23764d |
| logic_coverage_expr | logic.coverage_expr_pct (%) | ≥ 90 | 99.14 | — | — | met | CI run of d23764d |
| logic_mirror | logic.mirror_mismatches | ≤ 0 | 0 | — | — | met | CI run of d23764d |
| div8_self_correcting | div8.max_edges_to_ring | ≤ 4 | 3 | 3 | 3 | met | CI run of d23764d |
| div8_states_failed | div8.states_failed | ≤ 0 | 0 | 0 | 0 | met | CI run of d23764d |
| bias_starts_cold | start.bias_starts at temp -40, vdd 1.71 | ≥ 1 | 1 | 1 | 1 | met | CI run of d23764d |
| osc_starts_cold | start.osc_amp_v (V) at temp -40, vdd 1.71 | ≥ 0.4 | 0.7801 | 0.5441 | 0.9355 | met | CI run of d23764d |
| divider_cold_tspc | divchain_dco.ck800_ratio_worst at temp -40, vdd 1.71 | ≥ 3.5 and ≤ 4.5 | 4.011 | 3.917 | 4.005 | met | CI run of d23764d |
| divider_cold_div8 | divchain_dco.div8_ratio_worst at temp -40, vdd 1.71 | ≥ 7.5 and ≤ 8.5 | 7.951 | 10.92 | 7.971 | pending | CI run of d23764d |

State, in short (the reasons and best figures are in `signoff/pending`; the design failures met on the
way, with cause and fix, in `docs/failures.md`; the design review's findings in `docs/design-review.md`):

- The crossings of the supply and temperature ranges (issues 27, 28 and 32; design review, The crossings of
  the supply and temperature ranges, I27, I28 and I32). Three benches run at −40 °C and 1.71 V with tt, ss
  and ff devices and passives, from the sign-off's `at` conditions:
  - `start` (rows `bias_starts_cold`, `osc_starts_cold`): the bias and the oscillator from a supply ramp.
    The bias's start-up kick now pulls vp to vss (`cells/bias.spice`), so the bias starts there and the tank
    swings 0.780, 0.544 and 0.936 V at tt, ss and ff (the bias stuck near 1 µA there before: failures 112).
  - `divchain_dco` (rows `divider_cold_tspc`, `divider_cold_div8`): the divider chain driven by the DCO
    itself. dco_buf and div2_tspc are on low-threshold devices now, and tank cycles per ck800 period read
    4.01, 3.92 and 4.00 (6.00 at ss before: failures 113).
  - div8 (issue 32; I32): its keepers are clocked, so no write fights one. The `div8` bench now clocks it
    with 180 ps edges, no sharper than div2_tspc's ck800, at 800 and 900 MHz (over the band search's
    fastest trial, 880.9 MHz at ff), at the corners and at −40 °C from 1.71 and 1.75 V (rows
    `div8_release`, `div8_reset_async` and the `div8_*_cold` rows). In own `signoff sim` runs (26 Dec)
    every div8 row is met at tt, ss and ff and at both cold supplies, and `divchain_dco` reads 7.966,
    7.945 and 7.975 ck800 periods per div_p period at tt, ss and ff (10.92 at ss before: failures 116).
    Own runs of the bench over the 27 crossings and −40 °C at 1.75 V: every state in the ring within 3
    edges and the release in 8 at both frequencies.
  - The logic's reset test in Icarus is not built (pending `logic-reset-icarus`, issue 29).
- `loop_tran` runs every simulation at 15 ps (failures 114). At 10 ps its corners ran near the 60-minute
  time-out, and past it on a slow host. With issue 32's div8 it passed the time-out at tt, ss and ff in the
  clean clone's CI run of 0513539 (26 Dec), on a host that ran the same decks 2.5-3 times as slowly;
  the new div8 costs the loop deck 3.4 % (failures 118; pending `loop_tran-time`). That run did not end
  green, and the project's CI refused it after 6905 s (failures 119). Since then the loop bench runs its
  three chains of runs as many at once as the machine has idle cores, so that in the tail of a sign-off
  a corner waits on its longest chain, not their sum; `loop_tran`'s loop run is one transient and is not
  cut. The clean clone's CI run of that change (0387243) met a host as slow again, where `dco`, `loop`
  and `loop_tran` passed their time-outs, so no CI run of this tree ended green here, and the project's
  CI refused it after 6722 s (failures 120). The benches with room under the cap now have the time-outs
  such a host needs (`loop`, `dco_step`, `spur`, `div8`, `spine` and the drawn block's `tank`); `dco` and
  `loop_tran`, about 33 minutes a corner on a fast host, stay at the 60-minute cap, and a slow host
  passes it: the clean clone's CI run of 0885174 (26 Dec) had `loop` and `spur` within their new
  time-outs and `dco` past its cap at every corner, so it did not end green either. The loop bench's
  noise deck at ff no longer stops on an operating point that ngspice's gmin stepping solves (failures
  115). These two caused CI to refuse 4374eca.
- The last gear's bandwidth (issue 33; design review I33). The mirror-gate filter quieted the DCO, so the
  detector's gain rose and GEAR2's Kp of 1 LSB set 13.46, 12.6 and 11.26 MHz at tt, ss and ff (the CI run
  of d23764d). Each GEAR register now has a half step, bit 3, which adds half of the gear's Kp, and the
  defaults are GEAR2 0x38 (Kp 3/8, Ki 1/32 LSB) and GEAR1 0x65 (Kp 8, Ki 1/4 LSB) (`rtl/regs.sv`; failures
  121). In own `signoff sim` runs of 27 Dec:
  - the loop bench: bandwidth 9.1153, 6.6618 and 6.3395 MHz, jitter 0.385, 0.441 and 0.564 ps, lock_time
    14.58, 14.68 and 21.08 us (ff still misses its 20 us: pending `baoret:spec:lock_time`);
  - `loop_tran`: lock at 3.6812, 4.3211 and 3.6812 us, the model 4.38, 22.24 and 4.31 % off (25.02 at ss
    before), 11.872 mW at tt;
  - the logic bench: failures 0, coverage 99.55 %, expression coverage 99.14 %, mirror mismatches 0.
  The second review's 24 MHz ramp now loses lock at ss as well as at ff (pending `S2-model`). The clean
  clone's CI run of cdf7960 (27 Dec, green in 80 minutes on 8 cores) printed the same loop and `loop_tran`
  figures.
- The DCO bench runs its two band runs at once, then its three fine sweeps at once, each from the DCO's own
  start (failures 122). In own runs beside six more benches' runs (27 Dec) the band runs took 778-887 s and
  the sweeps 1487-1552 s. The fine-255 band frequencies no longer carry the fine bank's settling after a
  switch from fine 0, so coarse_overlap at ss reads 48.28 % (46.05 in the CI run of d23764d). The cause of
  CI's refusals is not mended: `loop_tran` and the benches' sum (pending `loop_tran-time`, `bench-time`);
  the project's CI run of 8af10d0 was refused after 6668 s for it. The clean clone's CI run of d9f60a3
  failed on the spine bench alone: one mismatch sample at ff hung in ngspice's operating point, mended by
  a 1 GOhm shunt (failures 123). In that run `loop_tran` took 57.6 and 58.6 minutes at tt and ss, against
  its 60. The clean clone's CI run of cdf7960 (27 Dec from 08:09) was green: SIGNOFF OPEN for the loop,
  SIGNOFF PASS for the drawn block, the unit tests passed, 80 minutes in all; `loop_tran` took 45.7, 44.4
  and 48.1 minutes at tt, ss and ff, `dco` 1462-1577 s a corner, and the benches summed 444.9
  core-minutes against 150 (pending `bench-time`).
- Issue 18 (design review, Review of the drawn DCO, V1-V3) redrew the DCO round the coil's landing, made
  the merged extraction exact and checked (`merge_admittance`), counted the trunks' resistance in every DCO
  deck and printed the coarse bank's on-state Q as the tank sees it (own row `coarse_q_on`: 88.06, 50.73,
  157.69 at tt, ss, ff, against 40). Its CI time is not met: the benches summed 372.6 core-minutes in
  the CI run of d23764d (loop_tran 99.4, dco 98.7, loop 65.3, dco_step 46.7, the drawn block's tank
  23.2; `loop_tran` 32, 35 and 31 minutes at tt, ss and ff) against the 150 that a two-core machine
  allows (pending `bench-time`, `loop_tran-time`).
- Issue 13 (design review, Review of the loop at every corner): built T5 (the coil's halves coupled at
  k = 0.6), T7 (the lock runs' DCO noise from the measured spectrum), T9 (the band search's early trials at
  64 cycles, the last two and the final pair at 128; the model counts the product's edges), T11-T13 (new
  starts clear the flags, the listed miss counted apart, the logic bench with the product's frequency check
  and settings). With them the loop bench's lock time reads 19.70 us at tt and 15.96 at ss (20.57 and 16.73
  before). Not built: T1, T3, T4 and T8 (the amplitude calibration, the benches at the product's current,
  the fine unit, the gears): a design study of T1 is in pending `T1`, and
  since 24 Dec its second step, in own run folders and not landed (the benches that run the DCO are not
  adapted yet): the 7-bit DAC and its filter drawn in the block (DRC and LVS clean there), the amplitude
  detector amp_det as a cell with its bench (not drawn, mismatch not simulated), and seq's AMP_CAL with
  its registers, decoder, logic bench cases and model (pending `T1` (a)-(c)).
- T2 is built (24 Dec): the DAC's mirror gate behind a pole near 100 kHz (RF 88 kOhm, CF about 16 pF of
  pfet gates) with an nfet bypass on the new pin `fast`, drawn in the block's filt_cap (the dco sign-off's
  drc and lvs PASS, own run); the sequencer holds the bypass closed through BIAS and DCO_START; pll_top's
  bias_en, dco_en and fast are three pins, and `loop_tran` drives fast from the logic. In own `signoff sim`
  runs of the loop bench on it (24 Dec, /work/runs/s24/bench): jitter 0.757, 0.776 and 0.867 ps at tt, ss
  and ff (1.567, 0.793 and 29.13 before), every seed locks at ff (none before), lock_time 14.58, 15.96 and
  21.08 us, and the last gear's bandwidth 13.42, 12.56 and 11.21 MHz, over its 10 at every corner, as
  review T8 foresaw (the gears are next); the CI run of 45960ef reads the same loop figures. Not met:
  the drift after the bypass opens (0.13-1.06 MHz against a quarter fine step, failures 108: it opens
  0.8 us after bias_en, before the bias has settled; the architecture opens it at T1's AMP_CAL; pending
  `T2`).
- `loop_tran`'s model is fed the detector's threshold as the run's decisions show it (architecture,
  Model). At 15 ps the transistor loop locks at 3.681, 4.481 and 3.361 us at tt, ss and ff, the model
  4.32, 25.02 and 9.49 % off, 11.88 mW at tt (the CI run of d23764d). At ss the model misses the row's 25 %
  (pending `model_agreement`; its cause is not read apart yet). At 10 ps: 3.681 us at tt, the model 0.0 %
  off (the CI run of 45960ef; 5.281 us and 27.3 % before the mirror-gate filter, where gear 1 handed gear 2
  an integral about 1.3 codes off: failures 106, whose circuit half, the fine bank's edge charge, is still
  review T4's).
- Met in this run at every corner: the DCO's rows, the reference spur, `jitter` (0.756, 0.775 and
  0.866 ps), the blocks' own rows, the rows at −40 °C and 1.71 V but `divider_cold_div8` (met since issue
  32 in own runs), the spine, div8, the divider chain, the CML buffer, the logic (failures 0, coverage
  99.54 %), the model's worked answers, `loop_locks` (and `loop_power`, judged at tt).
- Not met: `fine_late_frac` (0.1173 at ss and 0.2799 at ff with the filter, failures 109: the code-step
  bench starts the DCO with the bypass open and reads the filter's settling; T4 for the bank's own
  share), `loop_bandwidth` (the last gear: met since issue 33 in own runs), `lock_time` at ff (21.08 us,
  T8), `model_agreement` at ss (met since issue 33 in own runs), T2's drift (failures 108), the CI time.
- Not built yet: the logic's OpenROAD flow and the planted faults (issue 8).
- The loop's latency is two reference cycles, not the architecture's one: the whole fine word crosses
  into the ck200 domain before it reaches the bank (second review of the plan, case 1); the model
  carries it.

## Power at tt, by block

Each block's supply over the last 32 reference cycles of `loop_tran` at tt, in lock (made by
`tools/results_table.py --power`), against the architecture's budgets (Budgets), from the CI run of
d23764d (every run of the bench at 15 ps).

| block | power at tt (mW) | budget (mW) | run |
|---|---|---|---|
| DCO core (dco block's vdd) | 5.58 | 6.3 | CI run of d23764d |
| dco_buf | 0.56 | 1.8 | CI run of d23764d |
| TSPC /2 x 2 (div2_tspc) | 0.64 | 1.6 | CI run of d23764d |
| div8 | 0.18 | 0.5 | CI run of d23764d |
| bbpd + ref_rx | 0.47 | 0.9 | CI run of d23764d |
| bias | 0.21 | 0.5 | CI run of d23764d |
| CML buffer (cml_buf) | 4.24 | 4.5 | CI run of d23764d |
| all blocks (loop_tran power_mw: 11.88) | 11.88 | 16.1 (row: 18.5) | CI run of d23764d |

## The drawn DCO

The architecture's one layout (Order of work 3; The drawn DCO): the DCO's active part without its coil,
drawn as one block, `dco` (`cells/dco.spice` joins its parts; `layout/dco.tcl` draws it with Magic, `make
layout`). The coil stays the pi model outside the block and lands on the tank trunks over the pair.
Issue 18 re-planned it around that landing (design review, Review of the drawn DCO, V1-V3; `docs/design-review.md`).

![the drawn DCO: the pair in the middle under the coil's landing, the coarse bank below, the fine bank above, the DAC on the left](docs/plots/layout_dco.png)

- **Floor plan** (issue 18; `layout/dco.tcl`'s header names every area). The block is 225.7 x 228.6 um,
  51,595 um², about a third of it kept empty for issue 13's parts. Each part is drawn by its own file from
  the kit's device generators, placed in loops and wired at chosen coordinates:
  - the cross-coupled pair (each side one 68-finger LVT device, one p+ guard ring) in the middle, under
    the coil's landing pads on met5 (tp, tn; ct beside them);
  - the coarse bank below it, folded into 17 rows on a 5.5 um pitch, up to four MIMs a side under each
    trunk, bit 5 next to the pair and bit 0 at the bottom edge where the code lines enter; each row's
    switch in two halves beside the code channel, the plate resistors flat in a column a side;
  - the fine bank above the pair, upside down, its coupling MIMs next to the pair and its code lines and
    vbf leaving at the top edge;
  - the PMOS current DAC, its switches and drivers beside the pair on the left, on ct only.
  - The trunks are met4 and met5 strapped by via4 along their length: 12.0 um of met4 (four strips
    between the MIMs' contacts) with 18.8 um of met5 over the coarse bank, 32.3 um of both over the pair,
    19.0 um over the fine MIMs. The longest run, from the landing to the coarse bank's last row, is
    106.3 um (8.04 squares of met4 in parallel with 5.36 of met5, 108 mOhm at the kit's typical sheet
    values); the pair's farthest drain is 15.9 um away (15 mOhm), the fine MIMs 17.4 um (14 mOhm). Issue 7's
    plan had 0.61 Ohm a side to the pair and 3.1 Ohm to the fine MIMs.
  - Reserved, empty: `dac_next` (the DAC from about 1 to 3.5 mA in steps of 50 uA or less), `amp_tap` (the
    amplitude detector's tap beside the pair), `filt_cap` (73 x 72.5 um: about 20 pF of MOS capacitance and
    its bypass switch), `fine_pmos` (the complementary fine unit, about the fine bank's area again).
  - Every code line runs on met2 between vss lines under a vss met3 shield, which now covers the
    switches' halves too; extracted coupling to tp: c5 0.006 fF, c2-c4 0.0013 fF, fb0-fb3 0.009-0.015 fF,
    fd 0.025 fF (the layout work's own extraction of the committed layout).
- **Checks.** `signoff run signoff/dco.toml`: the kit's KLayout deck and Magic's full rules (drc), Magic's
  extraction against the schematic with netgen (lvs), the tank bench (`benches/tank.py`) for the block's
  row `drawn_range`, and the merge bench (`benches/merge_check.py`) for its own row `merge_admittance`
  (below). The schematic did not change for the new floor plan. An own `signoff run signoff/dco.toml` of the
  final tree (23 Dec, 23:36-23:46 UTC, a copy without the shared documents beside it, so its lock check read
  N/A) ended in SIGNOFF PASS: drc, lvs, `drawn_range` 182.07, 114.13 and 103.51 MHz at tt, ss and ff (inner
  bands 2.938-3.494, 2.786-3.394 and 3.016-3.507 GHz, the trunks counted) and `merge_admittance`; 51,595 um².
- **The netlist the benches simulate** (V1). The sign-off's extraction (Magic, capacitance only, the
  schematic's net names) writes a device a finger, 1,519 device lines. `tools/merge_parallel.py` merges
  only what the kit's models multiply by m, and only where the merge is exact: fingers whose lines are
  equal but for their names, of the three MOS kinds and the MIM (8 copies against one line with m=8 agree
  to 10 digits in an op and an .ac at tt, ss and ff, own decks of the merge work); the poly resistors stay
  one line each (the kit's res_high_po_0p35 wraps a second subcircuit that neither m nor mult multiplies:
  8 copies drew 145.22 uA at 1 V, one line with m=8 18.15 uA). Unequal junction areas are no longer
  averaged (the model floors a perimeter under the gate width, so a mean is not a sum) and fingers written
  source-for-drain are not merged. 289 device lines. The merge bench checks it at every corner: the tank's
  differential admittance from the raw and the merged extraction, each joined with the coil, the trunks
  and the loads, at bands 0, 31, 32 and 63, fine 0 and 255, 3.0/3.2/3.4 GHz and two current codes, real and
  imaginary part each within 0.1 %. On issue 7's layout the old merge read 53.1, 146.9 and 6.95 % off
  and the new one 2.7e-7, 7.3e-7 and 0.0073 % (own runs of the merge work; failures 76). The spur bench's
  work-round of failures 75 came out with its cause (failures 77).
- **The trunks' resistance** (V2). The extraction stays capacitance only. `make layout` has `layout/dco.tcl`
  write every trunk segment it draws (`build/layout/dco_trunks.txt`, from the same variables that draw
  them) and `tools/trunk_ladder.py` turns each net's worst path into the kit's metal resistors, met4 and
  met5 of the drawn widths in parallel, at the corner's sheet value and temperature (`build/dco_trunk.spice`,
  subckt `dco_trunk`). Every deck that joins the coil to the block puts it between them (`cells/pll_top.spice`,
  `benches/dco.sp`, `dco_tank.sp`, `dco_step.py`, `noise.py`; loop_tran and spur through pll_top): every part
  then sits behind the worst path, more than any part does in the drawing (a stand-in for a resistive
  extraction, pending `dco-rc`, which says what is not counted).
- **The coarse bank's on-state Q** (V2). The tank bench cuts the bank out of the extraction (every line on a
  bit's plate nodes) and reads each bit, and the whole bank, on at 3.2 GHz across the coil's landing through
  the trunks' worst path (`benches/dco_coarse_q.sp`); the block's own row `coarse_q_on` asks at least 40
  (architecture, dco_coarse). The lowest is the whole bank's: 88.06 (tt), 50.73 (ss) and 157.69 (ff); bit 5
  alone 104.9, 60.9 and 185.8 (own `signoff run signoff/dco.toml` of issue 18's last tree, 24 Dec, SIGNOFF
  PASS). It can't be read from the whole block between bands: the off plates lose more than the on switch
  (failures 89).

## Tools the project needs

- `signoff`, the machine's tested sign-off command: `signoff run signoff/baoret.toml` judges every row of
  the specification at every corner, and `signoff run signoff/dco.toml` the drawn DCO (drc, lvs, pex and
  its rows: the range and the merge's exactness). Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means everything that failed
  is on the pending list `signoff/pending`.
- ngspice 45 (with XSPICE d_cosim and its `vlnggen` script), Verilator 5, Icarus Verilog, Python 3 with
  NumPy, SciPy, Matplotlib and pytest, GNU make, Magic (the layout script and the kit's device
  generators; the sign-off runs KLayout and netgen itself), and KLayout's Python module under
  `$PYTHON_EXE` for the layout's picture. The kit is SKY130 under `$PDK_ROOT`.

## Set-up commands

- `make loop` — the main job: the whole transistor loop at tt from preset codes, with the logic in
  co-simulation; prints `locked`, `lock_time_us` and `power_mw` (and the preset, the phase error it
  started from and each block's power). About 52 CPU-minutes at tt in an own run on the loaded machine
  before the bench's xtrtol (pending `loop_tran-time`).
- `make test` — the tests: the drawn DCO (`make layout`), the sign-off run (`signoff run
  signoff/baoret.toml`, every bench at every corner, in parallel, the DCO from its extraction), the
  drawn block's sign-off run (`signoff run
  signoff/dco.toml`), then the unit tests (`pytest tests`: the benches' helpers and the loop closed on
  behavioural blocks). `.ci/run` installs the Python packages, prints the pending list and runs `make
  test`, then prints each bench's time-out and run time (`tools/bench_minutes.py`); it fails on `SIGNOFF
  FAIL` or `ERROR` in either sign-off run, a failed test, or a bench's time-out over 60 minutes (design
  review, Review of the drawn DCO, V3). The benches' sum is printed against 150 core-minutes, the most a
  two-core machine can take within CI's 120 minutes; it is over that (pending `bench-time`).
- `make layout` — the drawn DCO: Magic runs `layout/dco.tcl` into `build/dco.gds`; `signoff extract`
  gives its extraction, whose parallel fingers `tools/merge_parallel.py` merges into
  `build/dco_merged.spice`, the netlist the benches simulate; `tools/trunk_ladder.py` turns the trunk
  segments the layout script wrote into `build/dco_trunk.spice`, the trunks' resistance every DCO deck
  includes (nothing of it is committed).

While designing: `make dco CORNER=ss` (likewise `dco_step`, `spine`, `div8`, `offset`, and `tank`, the
drawn block's own bench; `signoff sim signoff/dco.toml merge --corner ss` its merge check), `make loop_model
CORNER=ss` (the loop bench), `make logic`, `make model`, `make behavioural`.

## Layout of the project

| where | what |
|---|---|
| `cells/` | one block a file, hand-written SPICE subcircuits with the reason for each size; `dco.spice` is the drawn block, joining its parts `dco_core`, `dco_coarse` and `dco_fine`; `pll_top.spice` joins the blocks (included by decks, not a cell) |
| `layout/` | the drawn DCO: `dco.tcl` (Magic) places its parts round the coil's landing, each drawn by its own file (`dco_core.tcl`: the pair and the DAC; `dco_coarse.tcl`, `dco_fine.tcl`) from the kit's device generators, placed in loops, wired at chosen coordinates, and writes the trunk segments |
| `rtl/` | the logic, one module a file: the top `baoret_logic` (the IP's logic ports), `regs`, `seq`, `band_search`, `div_count`, `ref_monitor`, `freq_check`, `loop_core` (filter, lock detector and ΣΔ, as the co-simulation runs them), `pi_filter`, `lock_detect`, `dsm`, `fine_dec` |
| `tb/` | the logic's Verilator bench; `band_tables.py` and the file it generates, `band_tables.svh` (each corner's band table for the band-search cases) |
| `model/` | the phase-domain model (see The model) |
| `benches/` | `dco.py` (its plain decks `dco.sp`, `dco_tank.sp`, `dco_coil.sp`), `loop.py`, `loop_tran.py`, `spur.py` (its main deck `spur.sp`), `spine.py`, `div8_states.py`, `logic.sh`, `model.py` (the sign-off's benches); `tank.py` and `merge_check.py` (the drawn DCO's range and the merge's exactness, its own sign-off's benches); `dco_step.py` (the fine bank's memory), `noise.py` (the noise sources, run by `loop.py`), `offset.py` (the detector's offset); `cml.py`, `div_chain.py`, `blocks.py` (own checks of single blocks); `start.py` (the bias and the oscillator from a supply ramp, cold at low supply) and `div_chain_dco.py` (the divider chain driven by the DCO itself, cold at low supply); `behavioural/` (stand-ins for debugging); `cosim/` (the co-simulation wrapper) |
| `signoff/` | `baoret.toml` (benches, cells, own rows), `baoret.limits.toml` (the locked rows, an exact copy), `dco.toml` (the drawn DCO: its layout, schematic, tank and merge benches) with `dco.limits.toml` (its locked row, an exact copy), `pending` |
| `docs/` | `design-review.md` (R1–R10, the second review's cases, the first loop's review A–K, T6 and T10 of the review at every corner, V1–V3 of the review of the drawn DCO), `failures.md` (design failures, cause and fix), `plots/` |
| `tools/` | `plots.py` and `results_table.py`, the generators of the plots and of the table above; `layout_png.py`, the layout's picture (KLayout); `merge_parallel.py` and `trunk_ladder.py`, the generators of the merged extraction and of the trunks' resistors; `bench_minutes.py`, each bench's time-out and core-minutes in a sign-off run (CI prints both); `gear_sketch.py`, the per-cycle sketch the loop bench's gears were chosen with (until the model) |

## How the whole loop is run

`benches/loop_tran.py` (its docstring gives every step and figure) works in the sign-off's run folder on
the corner's models and the cells' netlist. It builds the product's logic (`rtl/baoret_logic.sv` and its
modules, behind `benches/cosim/baoret_cosim.sv`) with Verilator through `ngspice vlnggen`; picks the band
nearest 3.2 GHz on the transistor DCO; settles the DCO there at fine 128 for 0.8 µs and stores the whole
circuit's state at one instant (every node's voltage and the coil's currents; the first loop's review,
C); reads the fine gain 0.4 µs after a 32-code step, past the fine bank's slow memory (review B); then
restarts the whole deck (every block in transistors, the spine replaced by its input load, the logic in
d_cosim) from that state. The logic starts from rst_n; a register writer of the bench's (in the wrapper,
not the product) writes through the register port the presets (MCOARSE, MFINE), the lock window and
CTRL with preset_start, and the gear times and lock window below; the gears' Kp and Ki are the register
defaults. The sequencer runs BIAS, DCO_START and
ALIGN (div8 held by the logic's div_rst and released on a reference edge), so the phase error the loop
starts from is the one the product's ALIGN leaves (0.76–1.31 ns, the divider late, in own runs of 27 Dec
at tt, ss and ff), then GEAR0 to
GEAR2. It prints `locked` (the flag up, then held with lol 0 for three lock windows, the phase error
within ±15 ps over them; review A), `lock_time_us`, `power_mw`, `k_dco_khz`, and
`lock_time_error_pct`: the model's lock time (`model/lock.py`, the logic mirrored by `model/logic.py`)
for the same start from this run's own measurements, against this run's, with the lock windows to lock
of both and the rms difference of their fine-code traces beside it (review T10).

Stand-ins, each in `signoff/pending` (`loop_tran-standins`), to keep the run within CI's time (design
review, Review of the drawn DCO, V3), all fed to the model alike: the gear times are written as T0 240
and T1 64 (defaults 255, 160) and the lock window as 16 decisions (default 128) with its thresholds
scaled by the square root of the window (24 → 8, 96 → 34). With the gears before issue 33 these were the
shortest with which the model locked every one of 1215 starts over ALIGN's range, capture delays, fine
gains, slow parts and presets (failures 85); with issue 33's it locks 1187 of them, and the bench's own
starts lock at tt, ss and ff (failures 121);
the bias and DCO enables are held on by the deck, which starts from the stored oscillating state; the
code lines are held at the presets until the loop starts; the logic's first 92 edges come from a 1 GHz
bench clock (the register writes, BIAS and most of DCO_START). Every run is at a 15 ps step with KLU, and
with `xtrtol` 7: ngspice cuts trap's tolerance to 1 in any deck with XSPICE devices, which rejected 16 %
of the time points (failures 86).

## The model

`model/` is the loop in the phase domain, per reference cycle and linearised (NumPy, SciPy):
`noise.py` (jitter integration, FoM), `worked.py` (the specification's worked answers), `linear.py`
(K_bb = √(2/π)/σ with σ solved with the limit cycle and ΣΔ in it, the open and closed loops, bandwidth,
jitter by source), `logic.py` (the logic mirrored register for register), `lock.py` (the loop per
reference cycle from reset: band search, align with its error over the divider's release range, gears, the detector's sign with offset and noise, two
cycles of latency, the ΣΔ, the fine bank's slow part), `gears.py` (picks one set of gears for the measured band
tables and noise sources of every corner, with residual and margin runs), `mirror.py` (compares the logic bench's decision traces with the mirror; the
`logic` bench runs it, own row `logic_mirror`) and `cases.py` (the design review's cases in the model:
R2's band-search residual, R10's drift and the second review's walk, printed by the `loop` bench).

## Plots

Made by `tools/plots.py` from the same run (docs/plots/README.md gives the commands).

![coarse bands and fine steps at tt, ss and ff](docs/plots/tuning.png)

![the whole transistor loop at tt at the product's gears, locked](docs/plots/lock_tt.png)

