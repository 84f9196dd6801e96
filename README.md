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

Every figure below comes from one sign-off run: the CI run of 7cb80a1 on 2026-12-23 (`bash .ci/run` on a clean clone with a read-only copy of the shared documents beside it, an empty HOME and CI=true, 8 cores; 07:27–08:37 UTC; it ended in SIGNOFF OPEN, 41 passed unit tests and 1 expected failure (a listed miss), exit 0; the benches took 282.1 core-minutes). The table is made by `tools/results_table.py` from that run's report (a stretch row gates nothing). A row whose figure one corner did not print has no value at any corner in the report: `lock_time` printed 16.73 µs at ss in that run (the `loop` bench's log), none at tt and ff.

| row | figure | limit | tt | ss | ff | state | run |
|---|---|---|---|---|---|---|---|
| coarse_inner_low | dco.inner_fmin_ghz (GHz) | ≤ 3.12 | 2.876 | 2.711 | 2.973 | met | CI run of 7cb80a1 |
| coarse_inner_high | dco.inner_fmax_ghz (GHz) | ≥ 3.28 | 3.535 | 3.418 | 3.571 | met | CI run of 7cb80a1 |
| coarse_overlap | dco.overlap_min_pct (%) | ≥ 25 | 61.55 | 45.63 | 75.29 | met | CI run of 7cb80a1 |
| fine_step | dco.fine_step_max_khz (kHz) | ≤ 300 | 204 | 185.4 | 222.7 | met | CI run of 7cb80a1 |
| fine_monotonic | dco.fine_step_min_khz (kHz) | ≥ 0 | 98.51 | 86.01 | 105.1 | met | CI run of 7cb80a1 |
| startup_margin | dco.gm_margin | ≥ 2.0 | 3.525 | 2.136 | 5.021 | met | CI run of 7cb80a1 |
| device_voltage | dco.device_v_max (V) | ≤ 1.98 | 1.814 | 1.725 | 1.911 | met | CI run of 7cb80a1 |
| coil_budget | dco.coil_q | ≤ 10.0 | 9.995 | — | — | met | CI run of 7cb80a1 |
| ref_spur | spur.ref_spur_dbc (dBc) | ≤ -40 | -66.24 | -66.58 | -66.04 | met | CI run of 7cb80a1 |
| spine_skew | spine.skew_ps (ps) | ≤ 15 | — | 4.2 (30 samples) | — | met | CI run of 7cb80a1 |
| spine_skew_stretch | spine.skew_ps (ps) | ≤ 8 | — | 4.2 (30 samples) | — | stretch (gates nothing) | CI run of 7cb80a1 |
| spine_duty_low | spine.duty_min_pct (%) | ≥ 46 | 49.45 (30 samples) | 49.72 (30 samples) | 49.2 (30 samples) | met | CI run of 7cb80a1 |
| spine_duty_high | spine.duty_max_pct (%) | ≤ 54 | 51.47 (30 samples) | 52.7 (30 samples) | 50.61 (30 samples) | met | CI run of 7cb80a1 |
| spine_power | spine.power_mw (mW) | reported | 3.171 | 3.064 | 3.322 | stretch (gates nothing) | CI run of 7cb80a1 |
| lock_time | loop.lock_time_us (us) | ≤ 20 | — | — | — | pending | CI run of 7cb80a1 |
| jitter | loop.jitter_rms_ps (ps) | ≤ 2.0 | 2.083 | 0.8068 | 30.17 | pending | CI run of 7cb80a1 |
| jitter_stretch | loop.jitter_rms_ps (ps) | ≤ 1.5 | 2.083 | 0.8068 | 30.17 | stretch (gates nothing) | CI run of 7cb80a1 |
| loop_bandwidth | loop.bandwidth_mhz (MHz) | ≤ 10 | 6.021 | 12.73 | 0.5262 | pending | CI run of 7cb80a1 |
| loop_locks | loop_tran.locked | ≥ 1 | 1 | 1 | 1 | met | CI run of 7cb80a1 |
| model_agreement | loop_tran.lock_time_error_pct (%) | ≤ 25 | 6.2 | 0 | 6.3 | met | CI run of 7cb80a1 |
| loop_power | loop_tran.power_mw (mW) | ≤ 18.5 | 11.79 | — | — | met | CI run of 7cb80a1 |
| model_worked_jitter | model.worked_jitter_ps (ps) | ≥ 1.482 and ≤ 1.663 | 1.573 | — | — | met | CI run of 7cb80a1 |
| model_worked_fom | model.worked_fom_db (dB) | ≥ 176.9 and ≤ 177.9 | 177.3 | — | — | met | CI run of 7cb80a1 |
| logic_failures | logic.failures | ≤ 0 | 3 | — | — | pending | CI run of 7cb80a1 |
| logic_coverage | logic.coverage_pct (%) | ≥ 90 | 99.49 | — | — | met | CI run of 7cb80a1 |
| flow_setup | flow.setup_slack_ns (ns) | ≥ 0 | — | — | — | pending | CI run of 7cb80a1 |
| flow_hold | flow.hold_slack_ns (ns) | ≥ 0 | — | — | — | pending | CI run of 7cb80a1 |
| flow_drc | flow.drc_violations | ≤ 0 | — | — | — | pending | CI run of 7cb80a1 |
| flow_lvs | flow.lvs_errors | ≤ 0 | — | — | — | pending | CI run of 7cb80a1 |
| flow_antenna | flow.antenna_violations | ≤ 0 | — | — | — | pending | CI run of 7cb80a1 |
| logic_power | flow.power_mw (mW) | ≤ 1.5 | — | — | — | pending | CI run of 7cb80a1 |
| bias_starts | blocks.bias_starts | ≥ 1 | 1 | 1 | 1 | met | CI run of 7cb80a1 |
| bias_dco_current | blocks.bias_i_dco_ua (uA) | ≥ 40 and ≤ 60 | 49.08 | 51.62 | 49.21 | met | CI run of 7cb80a1 |
| bias_cml_current | blocks.bias_i_cml_ua (uA) | ≥ 40 and ≤ 60 | 49.99 | 52.7 | 50.05 | met | CI run of 7cb80a1 |
| bias_supply | blocks.bias_i_ma (mA) | ≤ 0.3 | 0.1158 | — | — | met | CI run of 7cb80a1 |
| ref_rx_no_edges | blocks.rx_edges_no_ref | ≤ 0 | 0 | 0 | 0 | met | CI run of 7cb80a1 |
| ref_rx_duty | blocks.rx_duty_pct (%) | ≥ 45 and ≤ 55 | 49.44 | 49.11 | 49.78 | met | CI run of 7cb80a1 |
| ref_rx_supply | blocks.rx_i_ma (mA) | ≤ 0.3 | 0.2505 | — | — | met | CI run of 7cb80a1 |
| bbpd_decides | blocks.bbpd_correct | ≥ 1 | 1 | 1 | 1 | met | CI run of 7cb80a1 |
| bbpd_tau | blocks.bbpd_tau_ps (ps) | ≤ 30 | — | 28.21 | — | met | CI run of 7cb80a1 |
| bbpd_offset | offset.offset_mv (mV) | ≤ 5 | — | — | — | met | CI run of 7cb80a1 |
| bbpd_supply | blocks.bbpd_i_ma (mA) | ≤ 0.2 | 0.01238 | — | — | met | CI run of 7cb80a1 |
| cml_swing | cml.cml_peak_mv (mV) | ≥ 300 | 327.4 | 315.8 | 327.8 | met | CI run of 7cb80a1 |
| cml_supply | cml.cml_i_ma (mA) | ≤ 2.5 | 2.444 | 2.387 | 2.488 | met | CI run of 7cb80a1 |
| divider_toggles | divchain.toggles | ≥ 1 | 1 | 1 | 1 | met | CI run of 7cb80a1 |
| dco_buf_supply | divchain.i_dco_buf_ma (mA) | ≤ 1.0 | 0.2747 | — | — | met | CI run of 7cb80a1 |
| div2_supply | divchain.i_div2a_ma (mA) | ≤ 0.6 | 0.2066 | — | — | met | CI run of 7cb80a1 |
| div8_supply | divchain.i_div8_ma (mA) | ≤ 0.3 | 0.102 | — | — | met | CI run of 7cb80a1 |
| div8_duty | divchain.duty_div_p_pct (%) | ≥ 48 and ≤ 52 | 50.95 | 51.39 | 50.54 | met | CI run of 7cb80a1 |
| ck200_duty | divchain.duty_ck200_pct (%) | ≥ 48 and ≤ 52 | 49.59 | 49.72 | 49.56 | met | CI run of 7cb80a1 |
| fine_late_frac | dco_step.fine_late_frac | ≤ 0.1 | 0.0657 | 0.0704 | 0.0627 | met | CI run of 7cb80a1 |
| logic_coverage_expr | logic.coverage_expr_pct (%) | ≥ 90 | 99.13 | — | — | met | CI run of 7cb80a1 |
| logic_mirror | logic.mirror_mismatches | ≤ 0 | 0 | — | — | met | CI run of 7cb80a1 |
| div8_self_correcting | div8.max_edges_to_ring | ≤ 4 | 3 | 3 | 3 | met | CI run of 7cb80a1 |
| div8_states_failed | div8.states_failed | ≤ 0 | 0 | 0 | 0 | met | CI run of 7cb80a1 |

State, in short (the reasons and best figures are in `signoff/pending`; the design failures met on the
way, with cause and fix, in `docs/failures.md`; the design review's findings in `docs/design-review.md`):

- Built and met at every corner: the DCO's rows (coarse range and overlap, fine step and monotonicity,
  start-up margin with the pair's own gds counted (the first loop's review, D), device voltage, the
  coil's Q at tt), the fine bank's late share of a step (`fine_late_frac`, review B, from fine 128), the
  reference spur (`ref_spur`: the `spur` bench drives the transistor fine bank with the locked loop's
  code sequence at the register defaults, from the model, through the ΣΔ and fine_dec, with the detector
  and dividers in transistors, and reads the tank's f_ref component with the fine gain it measures; the
  ΣΔ's worst fraction sets it, code-line injection and detector kickback stay below −88 dBc), the spine's
  skew and duty with 30 mismatch samples from the real divider chain, div8 from all 16 power-up states
  (design review R1), the blocks' own budget rows, the detector's time constant at ss and its offset over
  30 mismatch samples (review F), and the logic bench (one listed miss) with its line, branch and
  expression coverage (review K) and the model's mirror of its decision traces (`logic_mirror`).
- The whole transistor loop runs the product's logic (`baoret_logic` in d_cosim) with the register-default
  gears, its presets and window written through the register port, and starts from the phase error that
  the product's ALIGN leaves (the divider 1.99, 1.30 and 1.24 ns late at tt, ss and ff). It locks at
  every corner (`loop_locks`): the flag rises 5.11, 4.79 and 5.11 µs after the load edge and the error
  stays within 6.86, 6.07 and 7.26 ps over the three windows after it; 11.79 mW at tt (`loop_power`);
  the model from the run's own measurements is 6.2, 0.0 and 6.3 % off its lock time
  (`model_agreement`). In the CI run of bbbe744 the same bench did not lock from the same errors: gear 0
  (Kp 32, Ki 4 LSB) pulls them in with a swing that its 160 decisions did not let settle
  (`docs/failures.md`, 63). The model now draws ALIGN's error over the divider's release range and the
  gear picker (`model/gears.py`) judges one set on all three corners' tables with margin runs of fine
  gain, start and capture delay; its pick keeps the gears and lengthens gear 0 to 255 decisions and
  gear 1 to 160 (failures 64).
- The loop bench (blocks measured at the corner, then the model from reset with band search, over 20
  seeds, at the register defaults) prints a lock time only when every seed locks (review T6): 16.73 µs at
  ss (20 of 20); at tt 18 of 20 lock (seeds 13 and 15 rose, then their errors reached 15.9 and 16.9 ps
  within the three windows) and at ff none, so `lock_time` has no figure there; `jitter` misses at tt and
  ff and `loop_bandwidth` at ss. The cause at tt and ff is the DCO's tail-current noise (review E: the
  core is over-driven at tt and ff, so the frequency follows the tail current); the longer gear times add
  1.6 µs to every lock, for issue 13's shorter search to win back. It also prints the model's
  design-review cases: R2's band-search residual (at most 6.26 MHz against the fine half-range of
  18.5 MHz), R10's 12 MHz drift (held at tt and ss) and the second review's 24 MHz walk (held at ss, lol
  at tt).
- CI's benches took 282.1 core-minutes in this run (loop_tran 121.6) (`.ci/run` prints each bench's and the
  sum), and the run 70 minutes on 8 cores: over the 200 core-minutes that a two-core machine needs and
  the 60 minutes of review G; offset, spine and the loop bench are quicker, the DCO benches are not yet
  and the whole loop is slower at the longer gear times (pending `bench-time`).
- Not built yet: the DCO's layout, the logic's OpenROAD flow, the planted faults, and the review of the
  loop at every corner (T1–T13, but T6 and part of T10), with its amplitude calibration (`amp_det`).
- The loop's latency is two reference cycles, not the architecture's one: the whole fine word crosses
  into the ck200 domain before it reaches the bank (second review of the plan, case 1); the model
  carries it.

## Power at tt, by block

Each block's supply over the last 32 reference cycles of `loop_tran` at tt, in lock (made by
`tools/results_table.py --power`), against the architecture's budgets (Budgets).

| block | power at tt (mW) | budget (mW) | run |
|---|---|---|---|
| DCO core (dco_core) | 5.58 | 6.3 | CI run of 7cb80a1 |
| dco_buf | 0.50 | 1.8 | CI run of 7cb80a1 |
| TSPC /2 x 2 (div2_tspc) | 0.61 | 1.6 | CI run of 7cb80a1 |
| div8 | 0.18 | 0.5 | CI run of 7cb80a1 |
| bbpd + ref_rx | 0.47 | 0.9 | CI run of 7cb80a1 |
| bias | 0.21 | 0.5 | CI run of 7cb80a1 |
| CML buffer (cml_buf) | 4.24 | 4.5 | CI run of 7cb80a1 |
| all blocks (loop_tran power_mw: 11.79) | 11.79 | 16.1 (row: 18.5) | CI run of 7cb80a1 |

## The drawn DCO

The architecture's one layout (Order of work 3): the DCO's active part without its coil, drawn as one block,
`dco` (`cells/dco.spice` joins its parts; `layout/dco.tcl` draws it with Magic, `make layout`). The coil
stays the pi model outside the block and lands on the tank trunks at the block's top edge.

![the drawn DCO: the core on top, the coarse bank down the axis, the fine bank at the bottom](docs/plots/layout_dco.png)

- **Floor plan.** Three parts stacked on the tank's axis, each drawn by its own file from the kit's device
  generators, placed in loops and wired at chosen coordinates: the core on top (the PMOS current DAC, its
  switches and drivers in an n-well; below them the cross-coupled pair, each side one 68-finger LVT device,
  in one p+ guard ring), the coarse bank's 63 units down the axis (MIM A under the tp trunk, the switch on
  the axis, MIM B mirrored under the tn trunk, the plate resistors in columns at the sides), the fine bank
  at the bottom (its 256 units a side in 20 rows, the coupling MIMs above them), where the code lines
  enter. The tank runs on two met4 trunks 6 um wide beside the axis; every code line runs on met2 between
  vss lines under a vss met3 shield (extracted coupling of a code line to tp or tn: at most 0.026 fF in
  the coarse bank, 0.014 fF in the fine bank, in the parts' own extractions of issue 7).
- **Checks.** `signoff run signoff/dco.toml`: the kit's KLayout deck and Magic's full rules (drc), Magic's
  extraction against the schematic with netgen (lvs), and the tank bench (`benches/tank.py`: the block's
  extraction with the coil model and the DCO's real loads; every band at fine 0 and 255) for the block's
  one row, `drawn_range`: 122.06, 40.58 and 111.25 MHz at tt, ss and ff (own signoff sim runs of the tank bench on the committed layout; the inner bands 2.937-3.402, 2.792-3.321 and 3.009-3.397 GHz). The block is 92.0 x 454.1 um, 41,777 um² (`dco.area_um2`, own `signoff run --only drc,lvs`).
- **The netlist the benches simulate.** The sign-off's extraction (Magic, capacitance only, the
  schematic's net names) writes a device a finger: 1,519 device lines where the schematic has about 100,
  and ngspice spends most of a transient on the devices. `tools/merge_parallel.py` merges the parallel
  fingers into one device each with m = their count and their mean junction areas (the junction charge is
  linear in area and perimeter at equal terminal voltages, so the sum is kept), every parasitic capacitor
  kept: 100 device lines. Both sign-off configurations simulate that file (`extracted`), which the
  sign-off checks against the schematic too. Wire resistance is not extracted (pending `dco-rc`).
- **What drawing changed in the circuit** (`docs/failures.md`, 65-75). The drawn wiring adds to the tank
  more than the schematic's 60 fF a node had estimated: the core's pair and trunks 142 fF on tp, the
  coarse bank's plates about 7 fF each to ac ground. With it the inner bands' top fell to 3.180 GHz at tt
  and 3.078 GHz at ss (own runs of the tank bench). The fixed tank capacitor (105 fF differential) came
  out, the coarse bank's wiring was cut (its all-off differential capacitance 691 to 543 fF in an .ac of
  its extraction at tt), and its unit MIM went from 3.65 to 3.4 um, which moves both ends of the range
  up; the poly resistors are now named as drawn (res_high_po_0p35, same resistance).
- **Rows moved by the extraction** (the CI run of 1a6a792 on the extraction, against the CI run of 7cb80a1
  on the schematic; tt / ss / ff; every row still met):

  | row | schematic | extraction |
  |---|---|---|
  | coarse_inner_low (GHz) | 2.876 / 2.711 / 2.973 | 2.937 / 2.792 / 3.009 |
  | coarse_inner_high (GHz) | 3.535 / 3.418 / 3.571 | 3.402 / 3.321 / 3.397 |
  | coarse_overlap (%) | 61.6 / 45.6 / 75.3 | 63.5 / 28.0 / 60.9 |
  | fine_step (kHz, largest) | 204.0 / 185.4 / 222.7 | 171.2 / 162.6 / 180.7 |
  | fine_monotonic (kHz, smallest) | 98.5 / 86.0 / 105.1 | 78.1 / 68.8 / 87.5 |
  | startup_margin | 3.525 / 2.136 / 5.021 | 3.523 / 2.186 / 4.891 |
  | device_voltage (V) | 1.814 / 1.725 / 1.911 | 1.807 / 1.717 / 1.905 |
  | fine_late_frac | 0.066 / 0.070 / 0.063 | 0.091 / 0.099 / 0.087 |
  | ref_spur (dBc) | -66.2 / -66.6 / -66.0 | -67.9 / -68.2 / -66.1 |
  | loop_tran locked, flag (us) | 5.11 / 4.79 / 5.11 | 5.11 / 5.43 / 5.43 |

  The fine gain at 3.2 GHz fell from about 145 kHz a code to 134, 137 and 133 kHz
  (`kdco_khz_per_code`). The bank's bits are less exactly binary once drawn, and the overlap at ss fell
  to 28 %. The fine bank's late share rose to 0.099 at ss, against a limit of 0.1: the code lines'
  drawn coupling to the inner nodes is about 1.85 fF a group. The start-up margin is now taken with the
  pair inside the drawn block (benches/dco.py); on the schematic that method read 3.447 at tt, against
  3.525 with the pair left out.
- **The gears re-checked** in the model on the extracted tables (pending `gears-extracted`).
  - The register-default gears lock all 20 seeds at each corner within 16.73 µs, and every margin run.
  - At ss, the band search's worst residual (+11.16 MHz from ALIGN's −1 ns end) locks only after 55.45 µs.
  - No set in the picker's grid locks within 20 µs in every run on all three tables.
  - The gears stay as they are, and issue 13 re-picks them.

## Tools the project needs

- `signoff`, the machine's tested sign-off command: `signoff run signoff/baoret.toml` judges every row of
  the specification at every corner, and `signoff run signoff/dco.toml` the drawn DCO (drc, lvs, pex and
  its row). Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means everything that failed
  is on the pending list `signoff/pending`.
- ngspice 45 (with XSPICE d_cosim and its `vlnggen` script), Verilator 5, Icarus Verilog, Python 3 with
  NumPy, SciPy, Matplotlib and pytest, GNU make, Magic (the layout script and the kit's device
  generators; the sign-off runs KLayout and netgen itself), and KLayout's Python module under
  `$PYTHON_EXE` for the layout's picture. The kit is SKY130 under `$PDK_ROOT`.

## Set-up commands

- `make loop` — the main job: the whole transistor loop at tt from preset codes, with the logic in
  co-simulation; prints `locked`, `lock_time_us` and `power_mw` (and the preset, the phase error it
  started from and each block's power). About 39 minutes on one core (the CI run of 7cb80a1 at tt).
- `make test` — the tests: the drawn DCO (`make layout`), the sign-off run (`signoff run
  signoff/baoret.toml`, every bench at every corner, in parallel, the DCO from its extraction; about 70
  minutes on 8 cores in the CI run of 7cb80a1), the drawn block's sign-off run (`signoff run
  signoff/dco.toml`), then the unit tests (`pytest tests`: the benches' helpers and the loop closed on
  behavioural blocks). `.ci/run` installs the Python packages, prints the pending list and runs `make
  test`; it fails on `SIGNOFF FAIL` or `ERROR` in either sign-off run or a failed test.
- `make layout` — the drawn DCO: Magic runs `layout/dco.tcl` into `build/dco.gds`; `signoff extract`
  gives its extraction, whose parallel fingers `tools/merge_parallel.py` merges into
  `build/dco_merged.spice`, the netlist the benches simulate (nothing of it is committed).

While designing: `make dco CORNER=ss` (likewise `dco_step`, `spine`, `div8`, `offset`, and `tank`, the
drawn block's own bench), `make loop_model
CORNER=ss` (the loop bench), `make logic`, `make model`, `make behavioural`.

## Layout of the project

| where | what |
|---|---|
| `cells/` | one block a file, hand-written SPICE subcircuits with the reason for each size; `dco.spice` is the drawn block, joining its parts `dco_core`, `dco_coarse` and `dco_fine`; `pll_top.spice` joins the blocks (included by decks, not a cell) |
| `layout/` | the drawn DCO: `dco.tcl` (Magic) stacks its parts, each drawn by its own file (`dco_core.tcl`, `dco_coarse.tcl`, `dco_fine.tcl`) from the kit's device generators, placed in loops, wired at chosen coordinates |
| `rtl/` | the logic, one module a file: the top `baoret_logic` (the IP's logic ports), `regs`, `seq`, `band_search`, `div_count`, `ref_monitor`, `freq_check`, `loop_core` (filter, lock detector and ΣΔ, as the co-simulation runs them), `pi_filter`, `lock_detect`, `dsm`, `fine_dec` |
| `tb/` | the logic's Verilator bench; `band_tables.py` and the file it generates, `band_tables.svh` (each corner's band table for the band-search cases) |
| `model/` | the phase-domain model (see The model) |
| `benches/` | `dco.py` (its plain decks `dco.sp`, `dco_tank.sp`, `dco_coil.sp`), `loop.py`, `loop_tran.py`, `spur.py` (its main deck `spur.sp`), `spine.py`, `div8_states.py`, `logic.sh`, `model.py` (the sign-off's benches); `tank.py` (the drawn DCO's range, its own sign-off's bench); `dco_step.py` (the fine bank's memory), `noise.py` (the noise sources, run by `loop.py`), `offset.py` (the detector's offset); `cml.py`, `div_chain.py`, `blocks.py` (own checks of single blocks); `behavioural/` (stand-ins for debugging); `cosim/` (the co-simulation wrapper) |
| `signoff/` | `baoret.toml` (benches, cells, own rows), `baoret.limits.toml` (the locked rows, an exact copy), `dco.toml` (the drawn DCO: its layout, schematic and tank bench) with `dco.limits.toml` (its locked row, an exact copy), `pending` |
| `docs/` | `design-review.md` (R1–R10, the second review's cases, the first loop's review A–K, and T6 and T10 of the review at every corner), `failures.md` (design failures, cause and fix), `plots/` |
| `tools/` | `plots.py` and `results_table.py`, the generators of the plots and of the table above; `layout_png.py`, the layout's picture (KLayout); `merge_parallel.py`, the generator of the merged extraction; `bench_minutes.py`, each bench's core-minutes in a sign-off run (CI prints it); `gear_sketch.py`, the per-cycle sketch the loop bench's gears were chosen with (until the model) |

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
CTRL with preset_start; the gears are the register defaults. The sequencer runs BIAS, DCO_START and
ALIGN (div8 held by the logic's div_rst and released on a reference edge), so the phase error the loop
starts from is the one the product's ALIGN leaves (1.24–1.99 ns, the divider late), then GEAR0 to
GEAR2. It prints `locked` (the flag up, then held with lol 0 for three lock windows, the phase error
within ±15 ps over them; review A), `lock_time_us`, `power_mw`, `k_dco_khz`, and
`lock_time_error_pct`: the model's lock time (`model/lock.py`, the logic mirrored by `model/logic.py`)
for the same start from this run's own measurements, against this run's, with the lock windows to lock
of both and the rms difference of their fine-code traces beside it (review T10).

Stand-ins, each in `signoff/pending` (`loop_tran-standins`): the lock window is written as 32 decisions
in place of 128, with its thresholds scaled by the square root of the window (24 → 12, 96 → 48), to keep
the run short; the bias and DCO enables are held on by the deck, which starts from the stored
oscillating state; the code lines are held at the presets until the loop starts; the logic's first 88
edges come from a 1 GHz bench clock (the register writes, BIAS and most of DCO_START in 88 ns). Every
run is at a 10 ps step with KLU (a coarser step gained nothing: the error control keeps steps near
10 ps).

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

