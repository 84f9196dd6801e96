# Baoret

Baoret is a 3.2 GHz integer-N bang-bang digital PLL on SKY130 at 1.8 V (±5 %, −40 to 125 °C), designed at
transistor level. It clocks the network-on-chip fabric of a switch chip and feeds a four-endpoint clock
spine with an 800 MHz tap. A 100 MHz crystal reference goes through an AC-coupled receiver to a
StrongARM bang-bang detector; a proportional-integral digital filter with gear shifts, a ΣΔ on the fine
word's fraction and a lock detector drive an NMOS-only LC DCO (a pi-model coil of Q 10 outside the block,
a 6-bit MIM coarse bank and an 8-bit switched-MOS fine bank); the DCO is divided by 32 (TSPC ÷2, TSPC
÷2, Johnson ÷8) back to the detector. A CML buffer gives the 3.2 GHz output.

This is the first working loop (specification, The requirement; architecture, Order of work, step 1):
every analog block in first-cut transistors, the logic in synthesisable SystemVerilog, the whole loop
closed in ngspice with the logic in co-simulation and locking at the typical corner. Nothing is drawn
or polished yet; what is not met or not built is listed in `signoff/pending`.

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

RUN_NOTE

RESULTS_TABLE

State, in short (the reasons and best figures are in `signoff/pending`; the design failures met on the
way, with cause and fix, in `docs/failures.md`; the design review's findings in `docs/design-review.md`):

- Built and met at every corner: the DCO's rows (coarse range and overlap, fine step and monotonicity,
  start-up margin, device voltage, the coil's Q at tt), the spine's skew and duty with 30 mismatch samples
  from the real divider chain, div8 from all 16 power-up states (design review R1), and the blocks'
  own budget rows but one.
- The whole transistor loop with the logic in co-simulation: LOOP_STATE
- Not met: the detector's regeneration time constant at ss (own row `bbpd_tau`); the logic bench's
  listed miss (the drift of design review R10 with Ki2 = 1/256 LSB).
- Not built yet (next issues): the detector-and-bank spur bench, the loop bench with the phase-domain
  model (lock time with band search, jitter, bandwidth, model agreement, the model's worked answers),
  the sequencer, band search, register block and reference monitor, the DCO's layout, and the logic's
  OpenROAD flow.
- The loop's latency is two reference cycles, not the architecture's one: the whole fine word crosses
  into the ck200 domain before it reaches the bank (second review of the plan, case 1).

## Power at tt, by block

POWER_TABLE

## Tools the project needs

- `signoff`, the machine's tested sign-off command: `signoff run signoff/baoret.toml` judges every row of
  the specification at every corner. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
  means everything that failed is on the pending list `signoff/pending`.
- ngspice 45 (with XSPICE d_cosim and its `vlnggen` script), Verilator 5, Icarus Verilog, Python 3 with
  NumPy, SciPy, Matplotlib and pytest, GNU make. The kit is SKY130 under `$PDK_ROOT`.

## Set-up commands

- `make loop` — the main job: the whole transistor loop at tt from preset codes, with the logic in
  co-simulation; prints `locked`, `lock_time_us` and `power_mw` (and the preset, the phase error it
  started from and each block's power). About 20 minutes on one core.
- `make test` — the tests: the sign-off run (`signoff run signoff/baoret.toml`, every bench at every
  corner, in parallel; about 30 minutes on 8 cores), then the unit tests (`pytest tests`: the benches'
  helpers and the loop closed on behavioural blocks). `.ci/run` installs the Python packages, prints the
  pending list and runs `make test`; it fails on `SIGNOFF FAIL` or `ERROR` or a failed test.

While designing: `make dco CORNER=ss` (likewise `spine`, `div8`), `make logic`, `make behavioural`.

## Layout of the project

| where | what |
|---|---|
| `cells/` | one block a file, hand-written SPICE subcircuits with the reason for each size; `pll_top.spice` joins them (included by decks, not a cell) |
| `rtl/` | the logic: `pi_filter`, `fine_dec`, `dsm`, `lock_detect`, and the thin top `baoret_logic` |
| `tb/` | the logic's Verilator bench |
| `benches/` | `dco.py`, `loop_tran.py`, `spine.py`, `div8_states.py`, `logic.sh` (the sign-off's benches); `cml.py`, `div_chain.py`, `blocks.py` (own checks of single blocks); `behavioural/` (stand-ins for debugging); `cosim/` (the co-simulation wrapper) |
| `signoff/` | `baoret.toml` (benches, cells, own rows), `baoret.limits.toml` (the locked rows, an exact copy), `pending` |
| `docs/` | `design-review.md` (R1–R10 and the second review's cases), `failures.md` (design failures, cause and fix), `plots/` |
| `tools/` | `plots.py` and `results_table.py`, the generators of the plots and of the table above |

## How the whole loop is run

`benches/loop_tran.py` works in the sign-off's run folder on the corner's models and the cells' netlist:

1. it builds the logic (`rtl/` behind `benches/cosim/baoret_cosim.sv`) with Verilator through
   `ngspice vlnggen`;
2. it measures the preset in the same run, on the transistor DCO with its bias, buffers and loads (the
   dividers and the detector there are behavioural, as they do not load the tank): the coarse code
   stepped through bands at fine 128, the band nearest 3.2 GHz kept; then 1.5 µs at that band, after
   which the settled frequency, the fine gain and the levels of the DCO's slow nodes (the bias, the
   banks' plates and inner nodes, the CML buffer's coupling) are read; the fine code that puts the DCO
   on 3.2 GHz is the fine preset. Those levels start every later run as initial conditions (the
   architecture's BIAS, DCO_START and band-search states give the DCO the same time in the product);
3. it sets the phase error: the logic is released from reset with the presets, holds (it sees an
   alternating decision) while the divider is reset again and released (the architecture's ALIGN), and
   the reference's phase is moved along a smooth ramp until the divider edge comes 1 ns before the
   reference edge at which the loop starts; short runs of the same deck find that phase (at most 3);
4. it runs the whole deck until one lock window after the lock flag rises and prints `locked` (1 when
   the flag is up at the end and the phase error over the last window stays within 50 ps),
   `lock_time_us` (from the loop's start to the flag) and `power_mw` (both supplies over the last lock
   window, spine excluded: the spine is replaced by its input load).

The lock window is shortened from 128 decisions to 32, with its thresholds scaled by the square root of
the window (24 → 12, 48 → 24), to keep the run within 25 minutes on one core. The gears for this run are
in `benches/loop_tran.py` (GEARS). `lock_time_error_pct` needs the phase-domain model, which is not built
yet: `model_agreement` is pending.

PLOTS
