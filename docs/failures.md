# Design failures

Each failure met while building the first loop: what failed, its cause, its fix, and where that was
seen. Runs named here were made in the designers' own run folders with the benches of this project
(one bench at one corner at a time) unless a sign-off run is named.

## Kit and tools

1. **`mult=` multiplies nothing.** A bias mirror of ratio 4 gave ratio 1; two 10 × 10 µm MIMs with
   `mult=4` read like one. Cause: the kit's subcircuits take `mult` only into the mismatch term; the
   instance multiplier is ngspice's `m`. Fix: every repeated device carries `m=N mult=N`.
2. **`nf > 1` fails the model's check at ff** for some sizes (nfet w=6 nf=2, w=4 nf=4 at l=0.15: "u0 at
   current temperature is not positive" at −40 °C). Fix: single-finger units repeated with `m` in the
   spine; the multi-finger sizes kept elsewhere pass at ff.
3. **`res_xhigh_po` is slow to simulate.** Its voltage-dependent model took a 100 ns DCO run from 8.9 s
   to 13.9 s with 16 instances. Fix: `res_high_po` in the banks. (In the whole-loop deck the remaining
   ones cost little: a 100 ns slice ran in 49.2 s with them and 48.8 s without.)
4. **d_cosim and the Verilator shim of ngspice 45** (found with a load deck; the wrapper
   `benches/cosim/baoret_cosim.sv` works round each): output bits above 31 of one vector read wrong
   (fix: two output vectors); when two input edges fall in one call, the first evaluation's output
   changes are lost (fix: every output is copied on a ck200 edge); a d_cosim delay shorter than the
   time step drops input edges (fix: delay 50 ps with at most 6.25 ps steps); a second d_cosim
   instance crashed ngspice (fix: one instance); vlnggen names the library after an argument ending
   in `.v` (fix: the bench copies the wrapper to a `.v` name); ngspice exits 0 when the library fails
   to load (fix: the benches fail on "failed to load").
5. **ngspice's KLU solver can't take `.ic`** ("KLU mode cannot create a new element"). Fix: the loop
   runs that start from carried node levels use the default solver.
6. **`stop when` interrupts a run with "simulation interrupted"**, which the benches read as an
   error. Fix: a deck says how many breakpoints it set and only those interruptions pass.
7. **A PWL breakpoint at microseconds gave "timestep too small"** (ngspice's least step with a 5.6 ps
   step is below the rounding of its clock there). Fix in the DCO bench: code lines as B-sources with
   `pwl(time, ...)`, which set no breakpoints, each ending in a flat segment (it extrapolates
   otherwise).
8. **`.ic` on a subcircuit's port node is ignored with only a warning** (div8 bench: every copy started
   from the same state). Fix: `.ic` on the flops' internal nodes, and the bench fails on that warning.

9a. **The first `.option seed` of a deck wins** in ngspice 45: a seed set after the corner's header is
    ignored and every "sample" draws the same mismatch. Fix: a bench that makes its own samples
    replaces the header's seed line (benches/blocks.py).
9b. **A pfet of 0.42/20 is rejected at ss** ("Pclm is not positive", fatal). Fix: L = 8 in the bias.

5a. **ngspice's device bypass (`.option bypass=1`) is not accurate enough for the loop.** On a
    300 ns slice of the whole loop it ran 15 % faster with as many iterations, but moved the divider's
    edge by 140 ps at the end of the slice against the run without it. Not used.

## DCO and coil

9. **Coil Q at ss read 8.3, not about 6.9.** Cause: scaling only the skin ladder's resistors lowers its
   high-frequency resistance. Fix: the ladder branch scales as a whole (R and L), the series L takes
   back its share; Q reads 9.995 tt, 6.92 ss, 14.1 ff.
10. **Coarse plate resistors' capacitance pulled band 0 down 55 MHz.** Fix: bits 3 to 5 share
    resistors; the fixed MIM trimmed.
11. **Coarse switch off-state loss at large swing** (8 µm unit: 8.8 µS differential at 0.6 V): the
    floating plate swung nearly the full tank amplitude about vss and turned the junction and channel
    on at the negative peaks. Fix: a wide switch whose plate capacitance holds the plate's swing to
    about 0.4 of the tank's.
12. **Frequency depends on amplitude by about 2 %.** Fix (bench): every frequency is taken in steady
    oscillation at one current code.
13. **Regular-Vt fine units lost a quarter of their step at ss** (channel at vbf over a grounded bulk).
    Fix: LVT units, widened, with a larger coupling MIM.
13a. **Coarse overlap 5.7 % at ss** at the MSB step (bands 31 to 32): bits just switched off kept
    adding capacitance for about 24 ns while their shared plate resistors settled. Fix: one 50 kOhm
    resistor a plate a unit; the bench's coarse segments settle 4 ns.
13b. **Start-up margin 2.018 at ss.** Fix: the pair widened from 300 to 340 um a side, the DAC's base
    from 104 to 112 units, its steps cut to 4, 8 and 16 units so code 7 stays under 3.5 mA.
14. **The DCO drifts for about a microsecond after it starts.** In the first whole transistor loop the
    fine code sat 32 codes from its preset with the phase error frozen at −1 ns: the presets had been
    measured 20 to 40 ns after start-up, and the DCO then drifted up by several MHz as its slow nodes
    settled (the fine bank's inner nodes behind ≥ 50 kΩ, vbf's 4 pF bypass behind 35 kΩ, the coarse
    plates), faster than the last gears' integral can follow. Cause: slow bias and coupling nodes,
    moved by the oscillation itself. Fix (bench): the preset is measured after 1.5 µs at the preset
    band, and those nodes' levels start the loop runs as initial conditions; in the product the
    sequencer's BIAS and DCO_START states and the band search give the same time. The next run still
    drifted: the fine bank's inner nodes settle to a level that depends on the fine code, and they had
    been settled at code 128 while the loop started at 169 (the phase error wandered to +170 ps with
    the decisions one-sided for microseconds). Fix: the settling run is made at the fine code the loop
    starts from. Forcing levels on the coil's nodes (inductors, shorts at dc) or on inverter outputs
    gave "timestep too small" at the first time point: those are left out.

## Dividers

15. **ck200 periods alternated 4.925/5.075 ns**: a gate on s0 and s2 rose once through a true output
    and once through a complement. Fix: ck200 from its own flop.
16. **div_p and div_n crossed 174 ps apart**, from a flop's true and complement nodes. Fix: both from
    one node through a phase splitter (≤ 21 ps).
17. **Reset did not reach the complement while the slave was open.** Fix: the master is reset too.
18. **TSPC failed to divide at ss, 3.8 GHz** once diffusion areas were given. Fix: resized stage 3,
    kept the output inverter off its node.
19. **div8 stuck in state 1000 at ss with a 950 MHz clock**: a heavily loaded storage node did not
    flip within the clock-high half. Fix: output inverters on every flop.
20. **dco_buf reached only 1.63 of 1.71 V at ss, 3.8 GHz.** Fix: both stages enlarged.
21. **div8 took 63 % of the whole loop's run time** (a 100 ns slice: 49 s, 18 s with a behavioural
    div8), which put the loop bench over 25 minutes. Fix: div8 rewritten with 109 transistors instead
    of about 185 (transmission-gate flops with weak long keepers, one shared clock pair whose NOR with
    the reset opens the slaves, reset on the masters): 4.1 s instead of 7.0 s for 100 ns alone.
    Its own failures on the way: a node name joined two flops; minimum gates could not write against
    the keepers (fixed with longer keepers and wider gates); ck200 from a latch on two flops' masters
    alternated its periods (fixed: its own flop again); div_n ran late when the splitter fed the XNOR
    too (fixed: a separate inverter). Not met: 109 is over the 90 aimed at.

## Detector, receiver, bias, CML buffer, spine

22. **Bias mirror ratios of 1** (item 1). Fix: `m`.
23. **CML tail starved at ss** (221 mV a side): the tail's mirror left saturation with the gates at the
    output's level. Fix: a larger mirror unit, an LVT pair, the gates biased from a tap on the loads.
24. **CML pair's gate 2.24 V over its bulk at ff** with a 0.8 V tank. Fix: the pair's bulk is its tail
    (p-well in deep n-well).
25. **The 800 MHz divider output's duty was off 50 %** (54–56 % with one output stage, 44.7–46.8 %
    with the next): the TSPC's o3 falls one stage after the clock edge but rises two stages after it.
    The spine bench first drove the spine from an ideal 50 % source and did not show it. Fix: q from a
    NOR of o3 and o3 delayed by two inverters (q rises with o3, falls after the delayed copy), a wide
    PMOS stack so it tracks over corners: 49.8/50.6/49.1 % at tt/ss/ff; the spine bench now drives the
    spine from the real chain (dco_buf, two TSPC halvings, div8's clock load).
25a. **The spine bench's operating point failed at ff with one mismatch sample** (div8's latches held
    by rst), and ran for minutes. Fix: `rshunt=1e12` in that bench; the ss figures were the same with
    and without it.
25b. **The detector decided 58–80 ps after the clock edge** with a bare StrongARM on rail-to-rail
    inputs (it follows its inputs until it regenerates). Fix: a crossed front inverter a side whose
    delay re-centres it; then decisions near the threshold hung for up to 10 ns, fixed with a shorting
    device between the latch's inner nodes. Not met: τ is 35.7 ps at ss against 30 (pending).
25c. **The receiver's jitter estimate was 1.5 ps an edge** with a regular-Vt slicer near threshold at
    mid-rail. Fix: an LVT slicer with a capacitor limiting its noise bandwidth: 0.20–0.29 ps.
25d. **The first vbf divider settled in about 5 µs**, past the BIAS state. Fix: 2 × 70 kOhm with 4 pF.

## Logic and the loop

26. **Fine word crossing could tear** (ck200 edges can sit on the ref_clk edge). Fix: two source
    buffers written alternately, toggle, two-flop synchroniser, edge flop, whole word captured.
27. **A walk kicked the phase by about 47 ps** (coarse lines one tcq after the edge, fine lines 10–15
    ns later). Fix: the coarse lines are registered one reference cycle after the coarse state.
28. **Lock lost right after a walk** in the drift case: the gear bump left about 10 ps of phase, a
    one-sided run of ~100 decisions at Kp 1/4 LSB. Fix: the first window back in the last gear is
    judged for walks but not for lol.
29. **The drift of design review R10 loses lock with Ki2 = 1/256 LSB** (the integral slews at most
    5.5 MHz in 100 µs). Kept as a listed miss in the logic bench; 1/32 holds it, and the loop bench
    uses 1/32.
30. **The behavioural loop did not lock from a 1 ns phase error** with gear 0 at Kp 16, Ki 1: the
    integral wound up during the slow pull-in and overshot. Fix: gear 0 at Kp 32, Ki 1/64 (the
    proportional path pulls the error in at 14 ps a decision), gear 1 at Kp 2, Ki 1/16.
31. **The phase-error preset did not converge**: moving the reference moved the logic's code-load
    edges, and the DCO's phase with them. Fix: the logic holds (sees an alternating decision) while
    the divider is reset again and released, and the reference's phase moves along a smooth ramp
    after the codes are loaded.
32. **The behavioural detector quantised its decision to the time step** (±3 ps), so the lock
    detector saw noise and lol rose. Fix: a continuous track-and-hold in the behavioural stand-in.
33. **Lock thresholds scaled linearly with the window** (24/128 → 6/32) rejected lock for ever: in
    lock the decisions are noise-like, so |Σe| grows as the square root of the window. Fix: 12 and 24.
34. **The whole transistor loop did not raise its lock flag** (CI run of 7eb82ed, tt, ss and ff): it
    pulled the 1 ns error in and held the phase within ±28 ps, but swung slowly with the decisions
    one-sided for about 60 cycles at a time, so no 32-decision window was quiet. Cause (the first
    loop's review, A): the last gear's Kp of 1/4 LSB moves the phase 0.1 ps a decision, far less than
    a residual of one LSB ramps it, so only the integral turned the ramp round. Fix: the last gear at
    Kp 1, Ki 1/32 LSB. With the earlier gears 0 and 1 the bench then locked at every corner (runs of the
    bench in run folders: 2.92 µs at tt and ff, 1.96 µs at ss, 6.6, 6.1 and 5.9 ps of final error).
34a. **Gear 1 could not hold the preset's frequency error.** At tt and ff gear 1 (Kp 2, Ki 1/16 LSB)
    entered with gear 0's ±35 ps limit cycle and a preset 3 codes off; 3 codes ramp the phase 1.3 ps a
    decision against Kp's 0.9 ps, so the phase ran to +27 ps (tt) and +48 ps (ff) and gear 2 took a
    microsecond more to get two quiet windows. Fix: gear 1 at Kp 8, Ki 1/4 (Kp/Ki 32, as gear 2), gear
    0 at Ki 1/32 for 96 decisions, gear 1 for 50 (tools/gear_sketch.py): lock at 2.34 µs at tt and ff,
    2.02 µs at ss (runs of the bench in run folders, before its single alignment run).
34b. **Every corner needed two settling runs.** The first was made at the code read from the sweep's
    10 ns windows, before the DCO's start-up drift (item 14), so the code found after settling was 19,
    21 and 9 codes away at tt, ss and ff and a second 1.5 µs run followed. Fix: the first settling run
    is at fine 128, where the band search leaves the loop; the code found was within 3 of it at every
    corner, so one run serves.
35. **The whole-loop bench took 40 to 45 minutes a corner** in the CI run of 7eb82ed, over the 25
    minutes the issue allows. Partly fixed: quicker gears end the main run about 0.6 µs sooner (item
    34a), one settling run in place of two (34b), one short alignment run in place of two (the shift it
    gives is checked in the main run, within 5 ps of 1 ns), and an unlocked run ends at 320 decisions.
    In the CI run of e930adf: 33, 28 and 35 minutes at tt, ss and ff. Still over 25 minutes: pending
    (`loop_tran-time`).
36. **The divider's reset alone did not stop torn fine words** (review J). Clearing the ck200
    synchroniser with the divider's reset still let the first capture after a restart land on the
    buffer's write (5 of 28 stops, 0-10 ps from it). Fix: a capture is armed only by samples taken
    since the restart.
37. **The reference monitor reported a lost reference at every divider restart**: it counted quiet
    cycles before its synchroniser held real samples. Fix: the same arming.
38. **False lock on a fast beat.** With the DCO 30 MHz off, beyond pull-in, the decisions alternate,
    |Σe| stays small and lock rose at the wrong frequency (logic bench, a band-search case). Fix:
    `rtl/freq_check.sv`: lock, and keeping it, also need the divider's count over the window to match
    the reference's (±2 counts).
39. **Relock through GEAR0 at a random phase wound the integral 78 codes off** and never relocked
    (logic bench, the reference's return). Fix: relock after lol, and after the reference returns,
    goes through ALIGN.
40. **Shared random draws made the logic bench fragile**: the ramp cases' noise depended on other
    cases' draws, and one ramp flipped between pass and fail with an unrelated change. Fix: a seeded
    stream a case.
41. **The loop bench's gears could not take out a band search's residual.** They were chosen from a
    preset start near lock (Ki0 1/32 LSB): from reset, the model (model/lock.py, runs in a run folder
    with the measured band tables) moves the integral about 3 codes in gear 0 while the nearer band can
    leave up to 100 codes, and takes 42-45 us at tt (2 of 20 seeds did not lock). Fix: gears picked by
    model/gears.py from the measured blocks, with Ki0 of 1-2 LSB for at least 160 decisions.
42. **The DCO's frequency follows its tail current at tt and ff** (noise bench: df/dI -30 kHz/uA at
    tt, -87 at ff, about 0 at ss). Through it the bias cell's noise, mirrored x62 into the tail, sets
    the DCO's phase noise: -88.5 dBc/Hz at 1 MHz at tt against -119 dBc/Hz from the other sources
    (review E). Cause: a mirror-gate pole inside the band, and a large df/dI whose mechanism is not yet
    known (v(tp) reaches about 0 V at its trough at tt and ff). Fix: open (pending `E`).
43. **ngspice's `noise` plots**: a one-point `noise` makes one plot and a sweep makes two (spectral
    and integrated), so numbering plots by count failed; per-device vectors appear only with the fifth
    argument (points per summary). Fix: `destroy all` after each `write` keeps the spectral plot at
    `noise1`.
44. **At ff the DCO deck's operating point meets "singular matrix" during source stepping**, then
    completes. Fix in the noise bench: only that warning followed directly by "Source stepping
    completed" is allowed; any other is a failed run.
45. **The loop bench's first restart from a stored state kicked every device** (review C). With
    `uic`, nets held by sources but given no `.ic` start at 0 V in the devices' initial charges, so the
    supplies and code lines stepped from 0 at the first time point, and a 32-code step read 7.8 kHz a
    code early against 137 settled. Fix: every source-held net gets an `.ic` at its source's level, and
    a restart's code step comes 40 ps later as an edge; early and settled then read 142 and 145 kHz a
    code at tt.
46. **The whole-loop run ended before its three held windows**: the end was fixed at 300 cycles, so
    two runs at tt printed `locked = 0` with the flag up and the phase within 6.3-6.7 ps. Fix: the run
    ends at 300 cycles only if the flag has not risen; otherwise three windows after it.
47. **The transistor loop settles about 8 codes (about 1.2 MHz) below the measured fine preset** at tt
    and ss (fine about 132 against 140, 164 against 172). Likely cause, not yet checked: the transistor
    dividers' load, which the behavioural stand-ins in the preset runs lack. It is part of the model's
    13-15 % lock-time gap, since the model takes the preset as exact.
48. **Start-up margin 1.981 at ss once the pair's own gds/2 was counted** (review D). The pair sits
    near weak inversion (gm/id about 15 /V at ss), so 400 um a side gave only +0.03 of margin for 69 fF
    more tank capacitance (op and .ac runs in a run folder). Fix: the DAC's base from 112 to 124 units,
    its steps 2, 4 and 8 units, so code 7 is 3.45 mA, inside the 3.5 mA budget.
49. **A fine step keeps arriving for about 0.3 us** (review B). The lines' gate charge pushes fp and fn
    up about 5 mV for a 16-unit group; it relaxes through the bias resistors, then through vbf's 4 pF
    behind 35 kOhm. Fix, partly: the bias resistors at the architecture's least (59 kOhm); from fine
    224 at ss the late share still sits near the 0.1 limit. A quieter, lower-impedance vbf is the next
    step; more bypass on vbf would slow it past the BIAS state (item 25d).
50. **dco_step's first readings were the bench's own**: a window ending on a step read across it
    (the Sigma-Delta step read +22 kHz for a -35 kHz step; windows now end 1 ns before a step); a line
    fit over dithered windows weighed the dither's phase (now a crossing count over whole 20 ns
    Sigma-Delta periods); 1 us after start-up the DCO still drifted 2.5 kHz per 20 ns at tt (vbf is now
    held at its operating-point level for 0.6 us); the coarse step's first half-period at ff is 7 %
    long (the window that holds a step is exempt from the regularity check).
51. **The detector's threshold moved 2.0 ps with its last decision** (ss: 0.64 ps after a 0, 2.93 ps
    after a 1): the NAND SR latch on outp/outn loaded them by its state. Fix: two equal inverters buffer
    the latch's outputs into a NOR SR latch; the hysteresis now reads 0.03 ps at ss (blocks bench
    figure `bbpd_hysteresis_ps`).
52. **The blocks bench read the detector's threshold on the first cycle after the operating point,
    in requested edge times.** The first cycle differs from later ones, and the latch's kickback moves
    div_p's crossing by 1-3 ps. Fix: each probe follows a whole cycle that decided, and the figure is
    the edge time measured at the pins.
53. **The detector's tau was 35.3 ps at ss against 30, and the cell had no drain areas** (so its tau
    left out the junctions). Fix: LVT latch nfets, tail 4 um, input pair 2 um, shorting device 4 um,
    front inverters 3/6 um at L 0.29, areas on every device; the threshold stays within 1.5 ps of the
    first cut's over corners (measured the same way).
54. **Review E's first fix stopped the loop locking.** An 8 MOhm filter on the DAC's mirror gates (a
    pole near 1 kHz) with a one-shot fast charge for about 1.5 us after en, and quieter 16/2 units, cut
    the tail current's share of the jitter 40-fold in scratch runs; but in loop_tran at tt the DCO
    drifted 35-40 kHz over 90 ns while it settled and the loop did not lock (final phase error 52.7 ps;
    a loop_tran run at tt in a run folder). Cause: the tail current was still moving through the slow
    pole, and the fast charge ended inside the loop's runs. Fix: open (pending `E`); the change was
    taken out.
55. **The offset bench spent its time in DC sweeps, not in loading the kit.** Each of its 15 ngspice
    runs a sample repeated two 2401-point trip sweeps (about 5 ms a point) as its same-sample check;
    the models load in under a second. Fix: one run a sample, the search in its control section
    (alter), the sweep windowed to ±20 mV on the same grid, 4 ns decisions: 155 s to about 10 s a
    sample, the same figures on samples 1-3 (own runs of issue 6).
56. **A control block in an `.include`d file lost its `$&` substitutions.** ngspice reads `$` there
    as the start of an inline comment, so `echo X $&vec` printed only `X` (the gm_op run, when the
    DCO bench's decks moved into `benches/dco.sp`). Fix: `let` and `print` in included control
    blocks.
57. **A deck run by hand without the sign-off's start-up file reads the kit's models differently.**
    The gm_op deck at tt gave the pair's gm as 27.96 mS against 27.39 with `ngbehavior=hsa`. Fix:
    `SPICE_USERINIT_DIR` set to the run's `spice/` folder, as `benches/dco.sp` says.
58. **A reset that started high and fell 0.1 ns later was no edge to d_cosim.** The co-simulation
    wrapper's loop flag rose from the flops' zero values. Fix: rst_n low from t = 0 over two clock
    edges.
59. **loop_tran's hand-over check failed on the bank's preset word**, which reaches the lines only
    12.5 ns after the load edge (the ck200 crossing). Fix: the loop flag held one more ck200 cycle
    and the check made 1 ns after the hand-over. The same crossing leaves the product's bank at
    fine 0 through ALIGN after a preset start (pending `preset-bank`).
60. **KLU refused an `.ic` on nodes touched only by sources** ("KLU mode cannot create a new
    element"). Fix in loop_tran: 1 aF to ground on each such node; the spur bench's restarts run
    without KLU (it was no faster there).
61. **loop_tran's preset drift was read across the bench clock's switch**, where the extra
    breakpoints make the DCO read about 0.5 MHz faster (−543 and −562 kHz at tt and ss). Fix: both
    windows after the switch (tt then read +61.5 kHz on a rerun of its first 220 ns).
62. **The model's 24 MHz walk (second review, case 2) loses lock at tt.** Tracking the ramp biases
    |Σe| by 128·slew/Ki2 ≈ 67 of lol_thr 96, and the DCO's walk from the tail noise (review E,
    1.18 ps a cycle) adds to it: lol fires about 1000 cycles into the ramp; the same run with that
    walk set to 0 holds (one walk, no lol). Fix: E's fix (issue 13); otherwise a larger Ki2 or
    lol_thr, judged against R10 (pending `S2-model`).
63. **The transistor loop at the product's gears did not lock from ALIGN's own phase error** (the CI
    run of bbbe744, loop_tran at tt, ss and ff). ALIGN restarts div8 on a reference edge, but div8's
    release follows the 800 MHz clock, so the divider edge came 1.99 ns (tt), 1.30 (ss) and 1.24 ns
    (ff) late, against 1.05-1.21 ns in the own runs that locked. Cause: gear 0 (Kp 32, Ki 4 LSB,
    Kp/Ki 8) pulls such an error in with a swing that winds the integral to a rail (tt: fine 0 after
    40 decisions, 164 after 80) and hands gear 2 (Ki 1/32) an integral about 13 codes off, which it
    needs some 400 decisions to remove; the model from the same start locks in two windows (it misses
    the swing: fine-code traces 24.7 codes rms apart at tt). Fix: item 64 (gear 0 held 255
    decisions and gear 1 160, so the swing settles before the shift).
64. **The gear picker started every lock run from a 1 ns error, and its gear 0 time of 256 did not fit
    the register.** `model/gears.py` judged each set from ALIGN errors of ±1 ns, while ALIGN leaves
    the divider 1.05-1.99 ns late in transistors (item 63); and T0 is an 8-bit register, so the grid's
    256 could not be written. At gear 0's Kp/Ki of 8 the product's gears (T0 160, T1 96) lock or not on
    small changes of gain, start and capture delay: the model from loop_tran's presets at the three
    corners' measurements of the CI run of 4ed07fc did not lock in 23 of 435 runs over ALIGN errors of
    -1 to +2.5 ns and fine gains of 0.75-1.33 (runs of a script on the model, not kept), and its trace at
    tt from the CI run's 1.99 ns follows the transistors' over gear 0 only to 104-157 ps rms (capture 11
    to 15 ns, gain 1 to 1.1), locking at some of these neighbours and not at others. Fix: ALIGN's error
    range in the model (`model/lock.py`: -1.0 to +2.5 ns; the loop bench's 20 seeds spread over it), the
    picker's residual runs from both ends of it and 48 margin runs a table (fine gain x0.75, 1 and 1.33,
    eight ALIGN errors, captures of 10 and 15 ns), one set judged on all three corners' tables, gear
    times of at most 255. On the loop bench's tables of that CI run it keeps the gears and lengthens T0
    to 255 and T1 to 160 (worst 16.73 us over each corner's 20 seeds, 8 residual and 48 margin runs, WIN
    128; 7 of 918 candidates locked in every run, all of them at T0 255 and T1 160); from loop_tran's
    presets at the three corners those gear times locked in all of 1824 model runs (fine gain 0.7-1.4,
    capture 10-15 ns, ALIGN error -1.5 to +3 ns). In transistors (loop_tran, the CI run of 7cb80a1)
    the loop then locked at tt, ss and ff from ALIGN's 1.99, 1.30 and 1.24 ns: the flag 5.11, 4.79 and
    5.11 us after the load edge, the error within 6.86, 6.07 and 7.26 ps over the three windows after
    it. Cost: 1.6 us more on every lock from reset (the loop bench at ss: 16.73 us against 15.14) and a
    longer whole-loop bench (pending `bench-time`).
65. **The kit's device procedures drew every device at the origin** (issue 7, all three parts' first
    drawings). `sky130::*_draw` resets the box and paints at (0, 0), and `magic::gencell` returns 0, not
    the instance. Fix: `magic::gencell sky130::<device> <instance> ...` with an instance name, then
    `select cell <instance>` and move it to its place.
66. **A drawing went on top of the last one** (issue 7, core and coarse). Magic's `load` of a part's cell
    picked up the .mag that an earlier run had saved in the folder. Fix: the parts save nothing, each
    scratch run starts in a fresh folder, and `make layout` runs Magic in build/layout.
67. **Painted vias broke the enclosure and overlap rules** (issue 7). A via1 or via2 painted at its cut
    size (0.15, 0.2 um) gave 1,948 errors in the fine bank: Magic paints a via as cut plus enclosure
    (0.26 and 0.28 um squares); a via1 as wide as the pair's 0.27 um gate bar broke via.5a and met2.5;
    a 0.3 um via3 broke via3.1 with via3.4 (0.32 um least); a via2 in the coarse bank's parent over a
    generated plate lacked met3 enclosure in its own cell. Fix: vias painted at their contact size, the
    gate bar widened to 0.33 um, 0.4 um via3 stacks, a met3 pad round each via2.
68. **MIM plates too near other met3** (issue 7). capm.11 wants 1.34 um from a MIM to unrelated met3 and
    capm.2b_a 1.2 um from a bottom plate: the coarse bank's 4.5 um row pitch put a unit's plate too near
    the next bit's, and the fine bank's coupling MIMs sat 0.55 um from the met3 shield over the axis
    channel (394 errors in the block). Fix: a bit's plates are one met3 piece, with a 5.2 um pitch where
    the bit changes; the fine bank's MIMs moved out by 0.8 um (inner edge at 4.545 um).
69. **Latch-up and implant rules in the coarse bank** (issue 7). Its n-diffusion lay over 15 um from a
    p-tap (LU.2), and its upright resistors at a 1.05 um pitch put the 1.27 um implants of columns two
    apart 0.83 um apart (rpm.1a). Fix: p-tap columns beside the switches; a 1.06 um pitch, neighbour
    columns overlapping or 1.5 um clear.
70. **The drawn 0.35 um poly resistor is another model** (issue 7). Magic extracts a 0.35 um res_high_po as
    res_high_po_0p35, which reads 13.7 % above the schematic's res_high_po w=0.35 at the same length
    (59.3 against 67.4 kOhm at tt, 60 um; own ngspice runs of the kit's models), and LVS still matched.
    The coarse bank's plate resistors had been drawn the same way (56.2 against 49.5 kOhm at tt, l 50).
    Fix: the schematics name the drawn device; the fine bank's bias resistors are 54.4 um long, which
    keeps 50 kOhm at ff (the architecture's least), and the coarse bank's are 44 um (49.55 kOhm at tt).
71. **The pair's wiring: 175 fF a tank node** (issue 7, core). Vias along the whole of each source and drain
    stripe put the source and drain met2 side by side. Fix: the drain vias at the fingers' top ends and
    the source vias at their bottom ends: 142 fF on tp and 140 on tn in the core's extraction (against
    the 60 fF a node that the schematic had carried as an estimate).
72. **The drawn DCO missed its range at the top** (issue 7, the tank bench on the extraction, own
    signoff sim runs). The drawn wiring adds to the tank what the schematic's 60 fF a node estimated
    short: the core's pair and trunks 142 fF on tp (962.9 fF a node with the devices, against 858.4 fF
    with the estimate, an own .ac at tt), the coarse bank's plates about 7 fF each to ac ground and
    4.4 fF across each switch (the bank's differential capacitance all off 691 fF against 476 fF in the
    schematic, an .ac of its extraction at tt). The inner bands' top fell to 3.180 GHz at tt and 3.078
    GHz at ss (drawn_range -99.8 and -202 MHz; 3.535 GHz at tt on the schematic). Fix: the fixed tank
    capacitor (105 fF differential, which had set band 0 near 3.52 GHz at tt) is gone, and the coarse
    bank's plate wiring is shorter and narrower, its resistors beside their plates, its switches' met1
    over three quarters of each strip: all off 542.7 fF (the wiring cuts gave about 34 fF of it: a
    plate's own ~45 fF to ground, mostly the switch, sits in series with the 29 fF MIM, so a fF less of
    wiring moves a unit by 0.08 fF).
73. **dco_step stopped on the extraction at the coarse step** (own signoff sim run at tt): the bench
    wants the simulator's fixed step in every window, and on the drawn block's extraction ngspice shortened
    it at the coarse code edge, where every plate's coupling moves at once. Fix: the window that holds a
    code edge (the first 20 ns of each step, which only draws the trace and the settling time) is let off
    the fixed-step check; every window that a figure comes from keeps it.
74. **A switch layout looked better than it was** (issue 7, the coarse bank's second layout run). With
    met1 over only half of each switch strip the extraction read the bank's all-off capacitance 526.5 fF,
    but Magic's default "c" extraction has no li resistance: with it added by hand (about 3.3 Ohm a side
    a unit) the same layout read 542.1 fF off and an all-on Q of 107.7 at tt. Fix: met1 over three
    quarters of each strip (542.7 fF off; Q 133.4 with its ~0.4 Ohm a side added by hand); the benches'
    extraction still leaves the li resistance out (pending `dco-rc`).
75. **The spur bench lost its band on the drawn block's extraction** (the CI run of f47cdc0, stopped: spur
    at ss and ff). At ff its coarse sweep read band 0 85 MHz low, below band 16, 3-9.5 ns after the step
    from 32 (every plate of bit 5 let go at once settles slower with the drawn wiring); at ss the band it
    interpolated (9) settled 22 MHz above 3.2 GHz and needed fine code 320, because the drawn bank's bits
    are not exactly binary and the interpolation between the swept codes missed by two bands. Fix: the
    sweep reads 10-19.5 ns after each step, and a band whose lock code would be within 16 codes of a rail
    is moved by the residual over the sweep's band step there and settled again, as the band search steps
    the product's band (own signoff sim runs on the extraction: band 10 at ss, fine 232, -68.19 dBc; band
    33 at ff, fine 163, -66.09 dBc).
76. **The merged extraction was not the extraction** (issue 18, design review, Review of the drawn DCO, V1).
    tools/merge_parallel.py wrote one line with m=N for parallel fingers, but the kit's
    res_high_po_0p35 is a wrapper that neither m nor mult multiplies (at tt, 8 copies drew 145.22 uA at 1 V,
    one line with m=8 or mult=8 18.15 uA: own decks of the merge work); it also averaged unequal junction
    areas, which the model does not sum (a perimeter under the gate width reads as none, and each finger
    has its own body resistance: a fine-bank group of one finger with as=42.4 and fifteen with 0, merged by
    the mean, read Re(Y) 14 times smaller), and merged fingers written source-for-drain, which differ at
    vds = 0 with the gate on. The merge bench (own `signoff sim signoff/dco.toml merge` runs on issue 7's
    layout) read the old merge 53.1, 146.9 and 6.95 % from the raw extraction's tank admittance at tt, ss
    and ff. Fix: only equal lines of the kinds shown to scale by m (the three MOS kinds and the MIM) are
    merged, resistors never; the merge bench and its row `merge_admittance` (within 0.1 %) in the block's
    sign-off: 2.7e-7, 7.3e-7 and 0.0073 % on the same layout.
77. **Failures 75 withdrawn.** Band 0's slow, low read at ff after a step from band 32 came from the coarse
    plates floating on one resistor (76). On the corrected netlist the step at ff reads within 4 MHz of
    settled from 6 ns (3.4363 GHz over 3-9.5 ns, 3.4416 over 10-19.5 ns), so the spur bench's sweep reads
    3-9.5 ns after each step again and the band move by the residual is gone (own signoff sim runs of the
    spur bench on the corrected netlist of issue 7's layout: band 26 fine 137 at tt, band 11 fine 139 at
    ss, band 36 fine 113 at ff, each lock code far from the rails).
78. **The trunks carried the tank's current 78-394 um on 6 um of met4** (issue 18, V2). The coil landed at
    the block's top edge, the pair 78 um below, the banks beyond; the capacitance-only extraction left
    0.61 Ohm a side to the pair and 3.1 Ohm to the fine MIMs out, and with them counted the start-up margin
    at ss fell to 1.57 (the review's runs). Fix: a new floor plan (the coil lands on the pair, the coarse
    bank folded into 17 rows below it, the fine bank above, met4 and met5 strapped 12-32 um wide; the worst
    path 106.3 um, 108.4 mOhm at the typical sheet values), and the trunks' worst path in series between the
    coil and the block in every deck that runs the DCO (tools/trunk_ladder.py, the kit's metal resistors).
79. **Wide-met4 spacing and the MIM contact in the folded coarse bank** (issue 18, the layout's runs). A
    MIM's 3.01 um top plate counts as wide metal (0.4 um to other met4): at a 5.2 um column pitch it sat
    0.355 um from the next column's bottom-plate strip (m4.5ab, met4.5b: 98 and 1,862 errors). Fix: a
    5.25 um pitch and the trunk plate 0.45 um above the strips. via4 painted in the parent over the MIM
    cells' top-plate contacts split them in Magic's hierarchical check (82 errors): via4 only between rows.
80. **Code lines coupled to the trunks in the folded bank** (issue 18, the layout's runs): with the vss
    shield over the code channel only, the switches' gate li and poly lay open to the trunks above, c5 to
    tp 0.21 fF. Fix: the vss met3 shield over both switch halves (0.4 um from the MIM bottom plates; 0.3 um
    broke met3.3d): c5 to tp 0.006 fF, at the cost of about 29 fF of plate capacitance to vss on a5 (the
    inner bands' top 11 MHz lower at ss).
81. **The pair's farthest drains hung on 3 um of met4** (issue 18, the layout's runs): 0.072 Ohm from the
    landing. Fix: the trunk over the pair reaches the drain tracks' ends (0.015 Ohm).
82. **The offset bench failed at ff: "decision 10: dd not printed"** (issue 18, V3 work on the short
    benches; the committed bench, 30 of 30 samples at ff, 2 of 30 at ss). ngspice writes its gmin-stepping
    notes to stderr unbuffered while stdout to a file is block-buffered, and the shared runner put both
    into one file, so a note landed inside a printed value. Fix: the offset bench keeps stdout and stderr
    in their own files and checks both (the same runner in other benches: pending `run_ngspice-stderr`).
83. **Shorter segments moved the DCO benches' figures** (issue 18, V3 work). 2.8 ns fine-code segments in
    place of 4.2 moved fine_step_max by +11.87 kHz and fine_step_min by -8.80 kHz at ff (a tenth of their
    margins 11.7 and 7.7): the fine bank's slow memory spreads over fewer codes' time. 12 ns in place of
    24 ns a band in the loop bench's fine-gain run moved K_fine 0.7-1.5 % and the slow part's figures
    (step_late_frac at ss 0.030 to 0.052), and one model seed stopped locking at tt: the fine bank's
    start-up drift is still running there. Fix: both kept as they were (pending `dco-time`, `loop-time`).
84. **ngspice's bypass option is not neutral on the loop's deck** (issue 18, V3 work on loop_tran): it cut
    a 150 ns slice of the loop run 22 % but moved the DCO 3.7 MHz. Fix: not used.
85. **Shorter gear times did not lock from ALIGN's late errors in the model** (issue 18, V3 work on
    loop_tran): with T0 176 or less (192 with the margin cases) gear 0 ends before a start up to 2.5 ns
    late is pulled in; gear 2 then starts with an integral several codes off that its Kp of 1 LSB cannot
    hold, and the model never locks in 1500 cycles. Fix: the bench writes T0 240 and T1 64, the shortest
    that lock the whole margin grid (pending `loop_tran-standins`).
86. **The loop's deck ran at a seventh of trap's tolerance** (issue 18, V3 work): ngspice cuts trtol from 7
    to 1 in any deck with XSPICE A devices, so loop_tran's runs rejected 16 % of their time points (3459
    in a 150 ns slice at tt) and took 4.6 Newton iterations a point. Fix: `.option xtrtol=7` in every run
    of the bench (1 rejected point, 29 % quicker; the tank 1.6 MHz lower, a period error common to all of
    the bench's runs).
87. **loop_tran stopped at every corner in the first clean clone's CI run of issue 18** (8d03986, stopped
    by hand at 22:21): "cells missing from the netlist: ['dco_trunk']". The bench checks that every cell
    pll_top instantiates is in the cells' netlist, and the trunks' subckt comes from the layout's build
    file instead. Fix: the check reads build/dco_trunk.spice too (a loop_tran run at tt then passed it
    and its preset sweeps, own run, stopped there).
88. **The DCO bench counted half the pair** (issue 18; the clean clone's CI run of c9c3a6b: `gm_ac: the
    tank's loss reads -2.76 mS, not positive` at tt, likewise at ss and ff). The exact merge (76) keeps
    fingers written source-for-drain as they are, and the DCO bench and the noise bench found the pair as
    the devices with the drain on one tank node and the gate on the other: two of the four lines a side
    (34 of 68 fingers). Fix: a side's devices are those with the gate on the other tank node and the
    channel between this one and vss, written either way round; the noise bench instantiates each as
    written. The start-up margin then reads 3.351 (tt), 2.056 (ss) and 4.724 (ff) with the trunks counted
    (dco.py's run_gm on the CI run's own band tables at each corner, own runs after it; gm 27.39, 22.70 and
    32.13 mS). The loop bench's noise figures in that CI run had half the pair's noise; an own loop bench run at tt
    after the fix read jitter 1.598 against 1.597 ps, the lock time and bandwidth unchanged.
89. **The coarse bank's on-state Q could not be read from the whole block** (issue 18, V2; an own run of
    the merge bench with a print added, not kept): what bit 5 adds across the tank between band 0 and band
    32 at 3.2 GHz read -20.3 uS with +0.219 pF, a negative loss, because the off plates' resistors and
    junctions lose more than the on switch. Fix: the tank bench cuts the bank from the extraction (every
    line on a bit's plate nodes) and reads each bit's and the whole bank's admittance alone, on at 3.2 GHz,
    through the trunks' worst path (benches/dco_coarse_q.sp): Q 88.06, 50.73 and 157.69 at tt, ss and ff
    for the whole bank, the lowest (own `signoff run signoff/dco.toml`, 24 Dec).
90. **The logic bench's search cases compared the band with the first search's exactly** (issue 13, T13,
    own runs of the logic bench on the CI run of c9c3a6b's tables): 3.2 GHz sits 3.85 and 4.77 MHz from
    bands 30 and 29 at tt, inside the count's +-6.25 MHz, so `ip_w_mid` picked 29. Fix: `ip_reset_mid`,
    `ip_w_mid` and `ip_ref_stop_search` judge by `ip_search`'s rule (the nearest band, or its neighbour
    within 12.5 MHz).
91. **`ip_preset_start`'s presets were the old tables' lock point** (27/151; issue 13, T13): about 30 MHz off
    on the new tables, and the frequency check, now on in the bench, rightly kept lock down. Fix: the
    presets are the band and fine code where `ip_search_tt` locks.
92. **The logic's mirror diverged with the frequency check on** (issue 13, T13): in `ramp_beyond_86k` lock
    fell on the count before |sum e| passed its threshold, and the model's logic, which had no count, read
    6533 cycles apart. Fix: the bench's traces carry `fmatch`, which model/logic.py and model/mirror.py read.
93. **An early count in the band search's final pair** (issue 13, T9): with the first four trials at a
    64-cycle window, when bits 1 and 0 go the same way one of the final pair c, c+1 was counted in the
    early window, +-12.5 MHz, more than a band step (the model's case `search-pair`: 21 of 200 seeds a band
    off). Fix: that member is counted once more over the late window (128), and the two errors are scaled
    to one window before they are compared.
94. **The model's start-up was 0.41 us short of the product's** (issue 13, T9): model.lock's sequence left
    out the band search's six path cycles a trial and the sequencer's RESET, start and done edges, and
    counted ALIGN as 2 (874 cycles to the load edge against the RTL's 915). Fix: the model counts the RTL's
    edges; tests/test_search_windows.py pins them.
95. **The lock runs stepped another DCO than the one the jitter integrates** (issue 13, T7): white frequency
    noise from S_x at 1 MHz (984 fs a cycle at tt) against the measured spectrum's 378 fs. Fix: each run's
    time error generated from the corner's measured spectrum (model/noise.py).
96. **The unit test of the behavioural loop failed on its netlist, not on its listed reason** (a find of
    issue 13's model work; the tree of issue 18 too): pll_top joins the coil through the drawn trunks, whose
    kit metal resistors the behavioural header (no kit models) doesn't define, so ngspice stopped on an
    incomplete netlist and the strict expected failure hid it. Fix: a behavioural stand-in of the trunks
    (benches/behavioural/dco_trunk.spice, plain resistors of the worst path's typical value), which
    loop_tran takes in place of the build file when --behavioural names it.
97. **The DCO bench's frequency fit was biased by the duty** (a find of issue 13's coil work, T5): the fit
    of every crossing time, both directions, against its count is biased by unequal half periods whenever a
    window holds an even count (0.35 ps apart at ff band 0: +-22.4 kHz a window, up to +-45 kHz a step).
    After the coupled coil moved ff's tank about 300 kHz, other windows held even counts and fine_step at
    ff read 326.39 kHz against 300 (297.85 before the coil). Fix: the fit takes an alternating term,
    t_k = t_0 + k T/2 + d (-1)^k (benches/dco.py's window_freq, used by the dco, tank and loop benches):
    re-read on the same runs it gives 282.87 kHz with the coupled coil and 275.53 on the CI run of c9c3a6b
    (the mean of two one-direction fits: 282.87 and 275.58; own re-reads, 24 Dec).
98. **Coupling the coil's halves did not lift the trough** (issue 13, T5's premise): the centre tap is fed
    by the DAC's current, so little of the pair's current at twice the carrier flows through the coil; the
    coil's own drop there was 1.1 mV at tt, and cutting the common-mode inductance fourfold moved the trough
    of tp 0.1 mV (tt) and -0.5 mV (ff). Fix: k = 0.6 kept as the physical model; the trough is the
    amplitude's, T1's calibration.
99. **The amplitude calibration's first cuts** (issue 13, T1-T2, a design study in own run folders, not in
    the product yet): a 50 uA DAC step is too coarse at ff, where |df/dI| <= 5 kHz/uA holds over 60 uA only
    (fix: 25 uA steps, a thermometer on the three MSBs); a pfet bypass of the mirror-gate filter has no gate
    drive, the gate sitting about 0.5 V above vss (the pole read 119 kHz closed as open; fix: an nfet); at
    ss the bypass opened 850 ns after bias_en moved the tail 17.6 uA (25.6 kHz, a quarter fine step),
    because the mirror gate slews down from vdd and the bias starts late (fix: open it no earlier than
    1.45 us after bias_en: 0.63 uA); the detector's replica current set its trip (4 units +50 mV, 1 unit
    -85 mV; two chosen from the bench); a trough target can't centre every corner (the null of df/dI sits at
    a trough of 0.094-0.140 V but a differential amplitude of 0.61-0.65 V: the next cut refers the target to
    ct).
100. **The noise bench's fit of the tail current's step did not converge at ff** (the clean clone's CI run
     of e57bf30: "isf: the tail current step's response could not be fitted ... maxfev = 2000"; the loop
     bench stopped at ff, and lock_time, jitter and loop_bandwidth had no figure there). The coupled coil
     (T5) moved ff's response, and curve_fit from its fixed start (the last and first windows, 50 ns) did
     not find the exponential. Fix: for each tau of a log grid the model is linear in its two levels, so the
     grid gives the least-squares fit outright, and a bounded curve_fit polishes it (benches/noise.py,
     step_fit; a synthetic step of -2/-3 MHz and 40 ns read back as -2.002/-3.000 MHz and 40.0 ns).
     At ff after the fix (own loop bench run, 24 Dec) the tail step reads -840.5 kHz settled (-850.9 in the
     CI run of c9c3a6b) with its time constant at the grid's lower end, 1.0 ns: the windows start 1 ns after
     the step, so no faster part can be read there, and the extrapolated fast value (+195.1 against -372.0
     kHz) lies above 150 MHz, outside the jitter's band; the loop bench then ran through (jitter 29.13 ps,
     0 of 20 seeds, bandwidth 0.526 MHz).
101. **loop_tran at tt ran past its 60-minute time-out** (the clean clone's CI run of e57bf30; issue 18,
     V3): its runs before the loop took 10 minutes and the loop run had not finished after 50 CPU-minutes
     (an own run of the same bench at tt beside it, old coil, also stopped at 60 minutes, its flag up after
     50; in the CI run of c9c3a6b the bench took about 55). ss and ff locked within it (3.68 us each). Not
     fixed in this session: the bench is about 10 CPU-minutes a microsecond of the whole deck, and tt locks
     a window or two later than ss and ff; pending `loop_tran-time`.
102. **A longer step did not bring loop_tran under its cap** (issue 18, V3; own run at tt, 24 Dec): every
     run of the bench at 12.5 ps in place of 10 took about 54 minutes on the loaded machine (against 60+
     at 10 ps in the CI run of e57bf30), and moved the loop: the trap's frequency warping put the presets
     on band 28 in place of 29, the lock came at 4.96 us and the model read 29 % off (limit 25). Not taken.
103. **The model misses the transistor loop's lock time at tt** (model_agreement 27.3 %, limit 25; the
     clean clone's CI run of 793e4a5 and an own signoff sim run of the same commit at tt, 24 Dec, both 5.281
     against 3.840 us). Read from the run's cycles.csv: the two enter gear 2 with the same integral, but the
     transistor's phase runs on to +44 ps where the model's turns at +17.5, and the transistor takes 13.9
     lock windows to the flag against the model's 5. The bench's model ran without the detector's offset,
     which the architecture's model carries: it now takes the threshold from the run's own decisions (-5.7 ps
     at tt; the split leaves 3 of 335 decisions off it), which leaves ss and ff where they were (the model
     re-run with and without it on the printed inputs and cycles of the CI run of e57bf30: the same lock
     times) and does not close tt. Own runs of the DCO at tt found the fine bank's Sigma-Delta unit moving the
     tank about a third of a unit's step (pending fd-weight; review T4's memory), but the model with that
     weight locks sooner, not later (4.0 us). Not found yet; pending `baoret:spec:model_agreement`.
104. **The amplitude calibration's first cuts (issue 13, T1-T2; own run folders, not yet in the product).**
     The drawn DAC failed DRC on latch-up rule LU.3 (the switches' p-diffusion more than 15 um from an n-tap:
     an n-tap strip under the ct bus) and LVS on its ports (a 0.2 um via3 on a 0.6 um pad that Magic does not
     cut: pads of 0.8 um with a 0.4 um via3). The peak-minus-trough detector tripped at 0.70 V at ff and 0.50
     at ss while its two comparator pairs sat at different levels (0.15 and 0.65 V: a pfet shifter on each
     peak node), never tripped at ff while the shifted nodes took the StrongARM's kickback uncapped (100 fF
     on them), and a threshold referred to the tank's mean through 250 kOhm resistors carried 10-60 mV of the
     chain's mismatch and loaded the tank with 4-5.5 uS (fixed levels from a divider of a long nfet's VGS).
     Opening the filter's bypass at AMP_CAL's start, 0.8 us after bias_en, repeats the study's 17.6 uA drift
     at ss: the bypass opens at AMP_CAL's end, 145 cycles or more after bias_en.
105. **loop_tran at tt ran past its 60-minute time-out again** (the clean clone's CI run of 2ac0842, 24 Dec,
     8 cores with every bench of the sign-off started at once): the runs before the loop took 7 minutes and
     the loop run had not finished 53 minutes later; alone on a lightly loaded machine the same bench took
     52 minutes (own run of 793e4a5), and the CI run of 793e4a5 ran it through. tt locks at 5.28 us against
     ss's and ff's 3.68, so its run is the longest and sits at the cap. Not fixed; pending `loop_tran-time`.
106. **Switching fine lines move the tank, and about half of it is the integrator's** (the cause found for
     tt's slow gear 2: `model_agreement`, `loop_locks`). Own runs of loop_tran's settle deck at tt, band 29,
     fine 131 (24 Dec; frequency over 400-500 and 500-600 ns of 600 ns runs, vbf from an ideal source at
     0.9 V): with the groups ft7 and ft8 switched together at 100 MHz between fine 147 and 115 (mean 131),
     the DCO runs 105 and 106 kHz faster than at 131 held (about 0.75 of a code; 118 and 105 with the bias
     cell's vbf). Edges moved by 78, 156 or 234 ps, or switched at 97 MHz: 100 to 140 kHz, so not where the
     edges fall in the tank's cycle. At a 5 ps step in place of the bench's 10: 68 and 69 kHz; two sources
     switching at the same times into 1 kOhm each, tied to nothing: 25 and 22 kHz. So about half of the
     shift at 10 ps is the integrator's (its step cut at each edge, where the trap's period error is
     smaller) and half the circuit's (the edge charge on the bank's inner nodes, review T4). In the loop,
     gear 1 switches 16 codes either way at each decision, so its integral settles about 1.3 codes above the
     code at which gear 2, switching one code, locks (tt's cycles.csv of the CI run of 793e4a5: gear 1's
     mean fine 131.3 with the phase steady, gear 2's lock at 130.0); at gear 2's Ki the integral takes about
     130 decisions to come back while the phase runs to +44 ps: the 13.9 windows against the model's 5,
     which has no such shift. fd-weight's missing 47 kHz (one unit switched at 100 MHz, on half the time) is
     the size of one line's share here (about 50 kHz a line), so likely the same two causes (not run at 5 ps).
     Not fixed: the circuit's half is review T4 (the edge charge: a complementary unit), the integrator's
     half is the bench's step (pending `T4`, `fd-weight`, `baoret:spec:model_agreement`).
107. **A buffered vbf does not shorten the fine bank's memory** (review T4; own runs, 24 Dec, not taken). The
     bias cell's vbf behind its divider (4 pF, 35 kOhm) was given a unity-gain five-transistor OTA (25 uA,
     2 pF on vbf; the divider's 4 pF moved to its input): at tt the blocks bench read vbf 0.888 V, 0.138 mA
     and a clean start. The DCO code-step bench at ss then read fine_late_frac 0.1103 against 0.1013 without
     it (own signoff sim runs of c840534 with and without, side by side): the 16-unit step settles in 180 ns
     in place of 340 with the same share after 50 ns (0.0888 against 0.088), the one-unit step's share is
     worse, and only the Sigma-Delta's quarter improves (its late share 0.018 against 0.284). The share
     after 50 ns is the inner nodes' own time (54 kOhm with about 1 pF, about 55 ns), which vbf does not
     reach. With vbf from an ideal source at 0.5-0.6 V (strong inversion) the share halves at tt (0.040-0.045
     against 0.061 at 0.9 V, own runs of loop_tran's settle deck), but the step grows 13-14 %, over
     fine_step's 300 kHz at ff. Left for T4's complementary unit (pending `T4`).
108. **The DCO's frequency still moves when the filter's bypass opens** (review T2; own decks at tt, ss and
     ff in /work/runs/s24/drift, 24 Dec, not a bench: the DCO with its loads as the DCO bench joins them,
     the bias on at 10 ns, the DCO at 650 ns, the bypass open at 810 ns, band 32, fine 128, current code 4,
     a fixed 6 ps step; frequency in 40 ns windows). On the drawn block's extraction the frequency moves
     -389, -489 and +333 kHz at tt, ss and ff from the window after the opening to the one 600 ns later (the
     first band-search step), against a quarter fine step (about 33 kHz). With the bypass held closed the
     same windows move -194, -407 and +1003 kHz: the DCO is still settling from its start 160 ns before (vbf
     falls 10-16 mV over the step), so DCO_START's 16 cycles leave the oscillator unsettled whatever the
     bypass does. The opening's own part (open less closed) is -195, -82 and -670 kHz: at the opening the
     mirror gate still stands 0.24 mV (tt, ff) and 2.3 mV (ss) off the diode, because the bias cell is still
     starting, and the open filter then holds that error on CF for its 1.6 us. With the bypass never closed
     the DCO does not start within the step (the mirror gate 0.21-0.37 V above the diode at 810 ns): the
     bypass is what lets it start. Cause: the bypass opens 0.8 us after bias_en, before the bias has settled
     (failures 99 found 1.45 us needed at ss). Not fixed: the architecture opens it at AMP_CAL (review T1),
     which the product does not have yet. The loop bench's model does not carry this drift; band search
     lasts 6-8 us, about four of the filter's time constants, so most of the opening's error should be gone
     when the loop starts (an estimate, not run). T2's drift bound is not met (pending `T2`).
109. **The code-step bench reads the filter's settling as the fine bank's memory** (review T2; the clean
     clone's CI run of 45960ef, 24 Dec). With the mirror-gate filter in, `fine_late_frac` read 0.0728, 0.1082
     and 0.2594 at tt, ss and ff (0.0782, 0.1013 and 0.0779 in the CI run of e57bf30). At ff the one-unit
     step's settled change (-96.01 kHz) is smaller than its change at 50 ns (-120.92): through fine1's
     segment the DCO drifts up about 25 kHz (settle_drift_khz 6.70). The bench starts the DCO from its
     operating point with the bypass open; the likely cause (not read apart: the tail current was not
     saved) is the tail relaxing through the filter's 1.6 us pole while the steps are read, where df/dI
     is largest (-84 kHz/uA at ff): the own decks of failures 108 saw the open filter's mirror gate move
     0.4 mV in 640 ns after the DCO started, and no such drift was read without the filter. The 16-unit step (0.0608)
     and the Sigma-Delta's quarter (0.055) are not hurt at ff. Not fixed in this run: the bench should start
     the DCO as the product does, the bypass closed while it starts (DCO_START), and open it before the
     steps, as it lets vbf go at T_HOLD (pending `baoret:spec:fine_late_frac`, `T2`).
110. **The co-simulated logic's outputs came out in the wrong order with a 17-bit upper vector** (review T2,
     the bypass pin `fast` added to benches/cosim/baoret_cosim.sv as output word bit 48; own builds in
     /work/runs/s24/logic, 24 Dec). ngspice's Verilator shim takes the output vectors in the order of
     Verilator's model header, which sorts by C type and then by declaration: a 16-bit dout_hi had come
     first by its type alone, but at 17 bits it is a 32-bit word like dout, and the header put dout first,
     so every line of the deck would read another bit. Fix: dout_hi is declared before dout (the build's
     outputs.h then lists dout_hi first; a small d_cosim deck read fast, the state, the coarse code, ib and
     the loop bit in place), and loop_tran's output list gained fast at the top; run with the old 48-line
     list, loop_tran stopped on the sequencer's timing ("DCO_START ended at 6.6 ns"), which the unit
     tests' strict expected failure hid (pending `behavioural-loop-xfail`).
111. **CI refused the work of issue 13's T2 for two pending rows that nothing failed under** (the project's
     CI run of 1cdf8bd, 24-25 Dec, exit 1 after 4837 s). `loop_locks` and `loop_power` stayed on the
     pending list for the case of a `loop_tran` corner passing its 60-minute time-out (the clean clone's CI
     run of 45960ef, where ss did); in 1cdf8bd's run every corner locked within it, and the sign-off fails a
     pending row with nothing failing under it, so the loop's sign-off ended in SIGNOFF FAIL, `make test`
     stopped before the drawn block's sign-off, and `tools/bench_minutes.py` found no bench folders of it.
     Fix: both rows removed (a corner that passes its cap now fails them, as it should); an own `signoff sim`
     run of `loop_tran` at tt on the same tree (25 Dec, /work/runs/base, 50 minutes on a machine loaded by
     two helpers' runs) locked at 3.681 us, the model 0.0 % off, 11.786 mW. The bench's time stays pending
     (`loop_tran-time`: its loop run's length waits on the gear times, which wait on the start, review W5).
112. **The bias did not start at −40 °C on 1.71 V, so the DCO never started** (issue 27; the `start` bench,
     own `signoff sim` runs at that crossing with tt, ss and ff devices and passives, /work/runs/h27/own,
     25 Dec). The bias cell, run with its real loads (pll_top less the dividers, detector and receiver)
     from supply ramps of 1 ns, 1 µs and 100 µs with en, en stepped 1 µs after the supply, and a power-down
     and return, settled with ibias_dco at 0.48–1.72 µA in every case, against the operating point's 36.05,
     29.30 and 47.14 µA at tt, ss and ff; at the end of DCO_START the tank read 2.4e-10, 5e-12 and 9e-11 V.
     The other 24 crossings of tt/ss/ff × 1.71/1.8/1.89 V × −40/27/125 °C started (own sweep). Cause: the
     kick MS3 ran from vp to vn; while on it tied the core's two PMOS and two NMOS into a stack of diodes,
     which cannot regenerate, and the stack settled near 1 µA with vn about 0.6 V, where MS2 (a 1:1 copy of
     MN1) sank 0.12–0.32 µA against MS1's 1.0–1.3 µA pull-up, so the kick never let go. The three sign-off
     corners never pair cold with a low supply. Fix: the kick pulls vp to vss (0.42/4, 6–18 µA over the
     crossings, five or more times MS1's pull-up): it adds current to the loop and never shunts it, and with
     the kick removed the core alone climbs to its running state from about 1 nA. The cell starts at all 27
     crossings and down to 1.5 V at −40 °C; its running currents are the same to six digits (own op decks).
     The issue's trial (MS3 0.42/4 from vp to vn) started at all 27 but its operating point was the stuck one
     at −40 °C and 1.6 V (tt, ff) and 1.5 V (tt, ss), 0.1 V below the range: not taken. Two lessons of the
     bench: a read at 350–400 ns with both enables together saw no swing even at tt, 27 °C (the 1 ns ramp
     lifts the mirror-gate filter's 18 pF to vdd, and 50 µA takes about 400 ns to pull it down), so the row
     reads the product's sequence at the end of DCO_START; and with trap a current through a sense source
     rang ±4 % after en's edges and never damped, so the bias runs use Gear's rule.
113. **The divider chain divided the tank by 6, and stopped, at ss, 1.71 V, −40 °C** (issue 28). At that
     crossing the standard devices' thresholds add up to 1.74 V (nfet 0.82 V, pfet 0.92 V, an own .op),
     more than the supply, so dco_buf's self-biased first stage rested below threshold with almost no
     gain. From the tank's own swing at current code 0 (0.259 V a side) ck read 0.15–1.07 V at 35 % duty
     at 3.2 GHz (an own sine run), and the bench driven by the DCO itself (`divchain_dco`, own signoff sim
     run, /work/runs/h28/runs/s1_ss, 25 Dec) read 16.10 tank cycles per 800 MHz period. The first TSPC was
     near its own limit there too: on an ideal rail-to-rail clock it divided only up to 3.2 GHz (own runs).
     The `divchain` bench drives dco_buf from 0.4 V a side at the nominal corners only, more than the tank
     gives at the slow corners at code 0, and never cold at low supply. Fix: both dco_buf stages on
     low-threshold devices (1.26 V of thresholds), sized to the same tank-side load (within 0.32 fF a side;
     its loss fell: 26.5 against 18.4 kOhm at tt); div2_tspc's evaluate and pull-down NMOS low-threshold,
     XP1, XP3 and XP4 wider, XNA narrower to put the 800 MHz duty back. The chain now divides by 4 at all
     27 crossings of tt/ss/ff × 1.71/1.8/1.89 V × −40/27/125 °C from the DCO itself (3.917–4.039 tank
     cycles per 800 MHz period) and from each crossing's smallest tank swing at 2.8–3.8 GHz (108 of 108
     own sine runs); at 3.2 GHz and 0.30 V a side 20 of 20 mismatch runs divide (the old cells: 1 of 10).
     Traded: ck no longer nears the rails at 3.8 GHz at ss, 125 °C (pending `dco_buf-swing`). Found and not
     mended: div8 itself fails at that crossing (pending `baoret:spec:divider_cold_div8`).
114. **CI refused the work of issues 27-29 for `loop_tran` past its time-out** (the project's CI run of
     4374eca, 25 Dec, exit 1 after 4748 s: the loop's sign-off failed its spec check, `make test` stopped
     before the drawn block's sign-off, and `tools/bench_minutes.py` found no bench folders of it). The
     part of the output CI kept names no row; the clean clone's CI run of 8b19440 (the same benches, the
     changes after it only to the pending list and `tools/results_table.py`) shows the cause: `loop_tran`
     at tt and ss ran past its 60-minute time-out on a host that ran the same 150 ns slice of the loop deck
     in 112-122 s against 71 s that morning, so `loop_locks`, `model_agreement` and `loop_power` had no
     figure there. That run was stopped by hand once both corners had passed the time-out. At 10 ps the
     bench took 50 minutes at tt on a fast host: every CI run was a draw on the host's speed. Cause: since
     `xtrtol` 7 (failures 86) the 10 ps step, not trap's error control, set the loop deck's time points.
     Fix: every run of the bench at 15 ps (21 steps a 3.2 GHz cycle; the trap's period error common to all
     of them): the same 600 ns of the loop deck took 175 s against 239 (own runs, /work/runs/me/spd), and
     the bench ran 27, 31 and 33 minutes at tt, ss and ff, locking at 3.681, 4.481 and 3.361 us (own
     `signoff sim` runs, /work/runs/a15tt, a15ss, a15ff). 20 ps ran 22-32 minutes but put the presets three
     bands lower and the model 47.6 % off at tt: not taken. At ss the model is 25.02 % off, which the bench
     printed at one decimal as 25.0 and the sign-off read as met; it now prints two decimals, and the row
     stays pending. The benches whose corners ran over half their time-out in the CI run of 45960ef
     have it raised to about 1.5 times that run's time, within the cap of 60: `dco` 60, `loop` 45,
     `dco_step` 40, the drawn block's `tank` 25.
115. **The loop bench stopped at ff on a warning its own run had survived** (the clean clone's CI run of
     6290d17, 25 Dec; the same at ff, unseen, in the CI runs of 8b19440 and 4374eca, which stopped or
     failed before their loop runs at ff were read). Since issue 28's low-threshold dco_buf and TSPC the
     noise bench's divider-chain deck at ff (1.89 V, −40 °C) meets a singular matrix on the operating
     point's first Newton pass, at div8's reset latch (xd8.r, whose devices all start off), and ngspice's
     dynamic gmin stepping then converges. The bench allowed that warning only before "Source stepping
     completed", so the loop bench exited and `jitter`, `lock_time` and `loop_bandwidth` had no figure at
     ff. Fix: `benches/noise.py` allows the warning directly followed by a completed gmin stepping too; a
     stepping that fails still fails the bench.
116. **div8 did not divide, and did not leave its reset, at ss, −40 °C, 1.71-1.75 V** (issue 32; found by
     issue 28, `divider_cold_div8` 10.92 at ss). Every storage node was held by a weak keeper that each
     write overpowered. At ss, −40 °C and 1.71 V the standard PMOS threshold is about 0.92 V, and the writes
     through PMOS stacks and the transmission gates' PMOS halves lost: the reset synchroniser's master ab
     stalled below its loop inverter's trip point, so r never fell, and flop 0's master could not take
     s0 = 1, so every start state stayed at 0000 (the div8 bench at that crossing: 16 states failed, no
     release at 800 and 900 MHz; own runs, /work/runs/g0). The div8 bench ran at the three corners only,
     none cold at low supply, on a 60 ps clock at 800 MHz. Fix: every keeper is a clocked inverter, off
     while its gate writes (the four Johnson flops', the ck200 master's, the synchroniser's two, which take
     ck and a new ckb), and each keeper's pull-up is off while r or rst sets its node, so no write is
     ratioed; 142 devices against 109. The div8 bench now runs on 180 ps edges, no sharper than
     div2_tspc's ck800 (142.6 ps rise at ss, −40 °C, 1.71 V), at 800 and at 900 MHz (the band search's
     fastest trial, band 0 at fine 128, is 3.5235 GHz at ff: 880.9 MHz), with rows at −40 °C from 1.71 and
     1.75 V and a row for the release. Over the 27 crossings of tt/ss/ff × 1.71/1.8/1.89 V × −40/27/125 °C
     and −40 °C at 1.75 V every start state is in the ring within 3 edges and the release takes 8 edges at
     both frequencies (own runs, /work/runs/g2b); at ss, −40 °C, 1.71 V it still divides at 1.1 GHz
     (/work/runs/g3b). div8's current in the divider-chain bench fell to 0.0976, 0.0949 and 0.1015 mA at tt,
     ss and ff (0.102, 0.0985 and 0.1078: the fights drew current), and its div_p duty reads 51.15, 51.5
     and 50.91 % (own signoff sim runs).
118. **`loop_tran` ran past its 60-minute time-out at tt, ss and ff with issue 32's div8** (the clean
     clone's CI run of 0513539, 26 Dec, 8 cores, nothing else on the machine; and, at tt and ss, an earlier
     own CI run of the same commit that shared the machine with own model runs). The loop runs were
     unfinished after 43 (tt, ss) and 44 (ff) minutes of CPU. The runs before them, whose decks hold div8's behavioural stand-in and not the
     cell, took 16 minutes (5-6 in the CI run of d23764d), so that host ran the same decks 2.5-3 times as
     slowly as the hosts of 25 Dec. div8's clocked keepers add 33 MOS lines to the loop deck: the first
     120 ns of that run's loop deck at tt took 96.3 s with them against 93.1 s with the div8 before issue
     32 (own runs side by side on the same host, /work/runs/prof), 3.4 % more. Not mended: the lasting cure
     is a shorter loop run (review W5's start within a nanosecond) or a cheaper deck (pending
     `loop_tran-time`).
119. **CI refused issue 32's work: the loop's sign-off failed its spec check after 6905 s** (the project's
     CI run of 73ad846, 26 Dec; the output it kept names no row, and `tools/bench_minutes.py` found no
     folders of the drawn block's sign-off, which `make test` never reached). The clean clone's CI run of
     0513539 (the same benches) shows the cause: on a slow host the benches that run longest a corner
     passed their time-outs, `dco` (60 minutes) at tt, ss and ff, `loop` (45) at tt, ss and ff, `loop_tran`
     (60) at tt, ss and ff, and one `spine` sample its 2; `dco_step` took 37-40 minutes of its 40 there.
     The CI run of d23764d ran the same decks 2.4-2.5 times as fast (`dco_step` about 934 s a corner
     against 2224-2379). With eight benches at once, `loop_tran` at ff started there only when a slot
     freed, 56 minutes in, and its time-out ended the sign-off about two hours in; the project's run
     ended after 6905 s, as a run of that shape would. Cause: on a fast host `dco` and `loop_tran` run
     31-35 minutes a corner against their 60 and `loop` 22 against 45, so a host twice as slow passes
     them; underneath, the benches sum 372.6 core-minutes against 150 (pending `bench-time`). Mended in
     part: the loop bench runs its three chains of runs (the DCO's tables, the noise bench, the detector's
     threshold) as many at once as the machine has idle cores, and one after another with every core busy,
     where more at once would only take time from the other benches. With all three at once it took 2190 s
     of wall time at tt, where its chains' own times in that run sum to 3564 s (own runs /work/r_tt), and its 43 figures at tt
     are the same as the serial bench's (/work/w_tt). Not mended: `dco` and `loop_tran` (pending
     `dco-time`, `loop_tran-time`): `loop_tran`'s loop run is one transient of about 4.4 us. The clean
     clone's CI run of this change (0387243, 26 Dec from 15:43, nothing else on the machine) met a host as
     slow again: the loop bench ran its chains one after another (the machine busy), `dco` passed its 60
     minutes at tt, ss and ff (its band run 1368-1507 s), `loop` its 45 at tt, ss and ff, `spur` took
     804-831 s of its 15 minutes, and `loop_tran`'s loop runs at tt and ss were unfinished after 40
     minutes of CPU; so no CI run of this tree ended green here. Tried and not
     taken: the DCO bench's three fine sweeps as three runs, the later two each after a replay of the sweep
     before them (fine_step_max the same at each corner, fine_step_min 2.4-5.5 kHz higher, within a tenth
     of its margin; /work/runs/dcofine): the replays are 23 % more deck, which a loaded machine pays in
     full; and in a first clean-clone CI run with every split run at once whatever the load (up to 20 runs
     on 8 cores, three own low-priority runs beside them), the DCO bench's band run took 25-27 minutes a
     corner and `loop_tran`'s preset sweeps 15 minutes; that run was stopped. The CI run of 0387243, with
     the DCO bench as before, ran the same band run in 1368-1507 s, so the host was slow then too, and
     that run does not tell the split's share from the host's. The spur bench's settling aids in `loop_tran`'s settle run (250 ns in place of 800): the tank
     still drifted 128-281 kHz over its last 90 ns at tt, ss and ff, against 53 kHz at tt after 800 ns,
     and that drift would bias the gain run's settled fine gain, so the aids' levels are not the settled
     ones at the precision that run needs.
120. **CI refused the answer to 119 too: the loop's sign-off failed its spec check after 6722 s** (the
     project's CI run of e9175ac, 26 Dec; the output it kept names no row, and `tools/bench_minutes.py`
     again found no folders of the drawn block's sign-off). Same cause as 119: the benches that run
     longest a corner pass their time-outs on a host 2.4-2.5 times as slow as the CI run of d23764d's,
     and the benches' sum (372.6 core-minutes in that run) is far over the 150 a two-core machine needs.
     The host's speed moves by the hour: the same 120 ns slice of `loop_tran`'s loop deck took 66.5 s
     (26 Dec, about 12:45), 96.3 s (25 Dec) and 84.0 s (26 Dec, 19:00, nothing else on the machine;
     /work/runs/speed), and 105-125 s with six copies at once (looser reltol, vntol, abstol or chgtol
     left the Newton iterations at 4.1-4.2 a point; the times' spread, 105 s with abstol 1e-10 and 120 s
     with none changed, was not read apart from the host's, so the solver's tolerances are not shown to
     be a lever; /work/runs/speed). Mended in part: the benches with room under the cap took the
     time-outs a slow host needs, each from its own run there (the drawn block's `tank`, which no slow
     run reached, from its fast-host time scaled by 2.5): `loop` 45 -> 60 minutes,
     `dco_step` 40 -> 60, `spur` 15 -> 30, `div8` 5 -> 10, `spine` 2 -> 5 and the drawn block's `tank`
     25 -> 40. Not mended: `dco` and `loop_tran` run about 31-35 minutes a corner on a fast host against
     the cap of 60, so a host more than about 1.7 times as slow still fails CI (pending `dco-time`,
     `loop_tran-time`, `bench-time`); what would cut them is the design review's W4 and W5. The clean
     clone's CI run of this change (0885174, 26 Dec from 19:45; one own run at the lowest priority beside
     it for its first 27 minutes) met a slow host again: the DCO bench's band run took 1230 s a corner and
     `loop_tran`'s runs before the loop 13 minutes (5-6 in the CI run of d23764d). There `loop` ended in
     2825-2924 s a corner (past the old 45 minutes, within the new 60) and `spur` in 12.3-13.9 minutes
     (within the new 30), but `dco` passed its 60 minutes at tt, ss and ff in its fine run, and
     `loop_tran`'s loop runs at tt and ss were unfinished after 34 minutes of CPU. With the sign-off past
     saving, that run was stopped at 20:46, before `dco_step` and the rest had run. So no CI run of this
     tree ended green here either.
121. **The last gear's bandwidth passed 10 MHz at every corner once the mirror-gate filter quieted the
     DCO** (issue 33; the loop bench's last gear at GEAR2's default, Kp 1 and Ki 1/32 LSB: 13.46, 12.6 and
     11.26 MHz at tt, ss and ff in the CI run of d23764d, and 13.905, 12.883 and 12.967 MHz in own runs with
     issue 32's div8). Cause: the filter took the bias cell's noise out of the DCO's tail, so less jitter
     reached the detector and its gain rose; the last gear's Kp, sized while that noise held the gain
     down, then set a bandwidth over the limit. Below 1 LSB the register had only 1/2 and 1/4 LSB. A replay
     of the loop bench's model on the corners' measured blocks (26 Dec, an own script, not kept) found
     that Kp2 1/2 LSB gives 11.04 MHz at tt whatever Ki2, and that Kp2 1/4 LSB locks only 16 to 20 of 20
     seeds at ff with each gear 1 tried, the worst at 24.92 us or later. Fix: a half step, bit 3 of each
     GEAR register, adds half of that gear's Kp (`rtl/pi_filter.sv`, kp_units; the model's logic and its
     linear loop follow it). The defaults are now GEAR2 0x38 (Kp 3/8 LSB, Ki 1/32 LSB) and GEAR1 0x65 (Kp 8
     LSB, Ki 1/4 LSB; 16 and 1/2 before).
     - The loop bench (own signoff sim runs, 27 Dec, /work/r33_lp_tt, ss, ff):
       - bandwidth 9.1153, 6.6618 and 6.3395 MHz;
       - jitter 0.385, 0.441 and 0.564 ps (0.748, 0.769 and 0.802 before);
       - lock_time 14.58, 14.68 and 21.08 us (14.58, 15.96 and 21.08 before): ff still misses the 20 us.
     - The logic bench (own run, /work/runs/logic/d2): failures 0, coverage 99.55 %, expression coverage
       99.14 %, mirror mismatches 0 over 11 traces. Its cases now include the half step, both in the step
       case and in the walk's recovery rule.
     - `loop_tran` at its gear times T0 240 and T1 64 with the new Kp and Ki (own signoff sim runs, 27 Dec,
       /work/r33_lt_tt, ss, ff; 15-21 ngspice runs on 8 cores at first):
       - lock at 3.6812, 4.3211 and 3.6812 us (3.681, 4.481 and 3.361 in the CI run of d23764d);
       - the model 4.38, 22.24 and 4.31 % off (4.32, 25.02 and 9.49): model_agreement is met at ss now;
       - 11.872 mW at tt;
       - 76 minutes a corner at tt and ss and 85 at ff, from start to figures, beside the other runs.
     - Lost: the second review's 24 MHz ramp (walk24) at ss now ends in lol and lock lost after its walk,
       as at ff (pending `S2-model`).
     - The earlier attempt wrote the product's gear times 255/160 in `loop_tran`, on a model grid of the
       bench's 1215 starts where 240/64 locked only 1187 with the new gears (26 Dec, an own script, not
       kept). That version locked at every corner (5.4311, 5.7511 and 5.2712 us) but took 76-91 minutes a
       corner, and was not landed.
122. **CI refused this tree a third time, after 6668 s** (the project's CI run of 8af10d0, 26-27 Dec; the
     output it kept names no row, and `tools/bench_minutes.py` again found no folders of the drawn block's
     sign-off). The cause is the same as in 119 and 120: `dco` and `loop_tran`, about 33 minutes a corner
     on a fast host, pass the 60-minute cap on a slow one.
     - Mended in part: the DCO bench's five transients run in two groups, the runs of each group at once.
       The band run is now two runs (fine 0, fine 255) and the fine run three (one a sweep), each starting
       the DCO at its own first codes. In own signoff sim runs at tt, ss and ff (27 Dec, /work/r_dco_tt,
       ss, ff), beside the loop and `loop_tran` benches at the three corners (15-21 ngspice runs on 8
       cores), the band runs took 778-887 s and the sweeps 1487-1552 s.
     - The figures against the CI run of d23764d. Each moved by less than a tenth of its margin, except
       coarse_overlap at ss:
       - coarse_overlap at ss: 46.05 -> 48.28 % (a tenth of its margin: 2.1);
       - fine_step_min: +2.33, +5.23 and +3.51 kHz at tt, ss and ff (a tenth: 7.9);
       - fine_step_max: at most 0.04 kHz.
     - Why coarse_overlap moved: the one band run read its fine-255 half while the fine bank still settled
       after the switch from fine 0. Against the band tables of the CI run of c9c3a6b (tb/band_tables.svh):
       - the fine-255 frequencies now read 4.1-5.0 MHz lower at band 0, the first band after that switch,
         falling to 0.5-0.7 MHz lower at band 63;
       - the fine-0 frequencies read 0.2-1.1 MHz lower at every band.
     - A fault in the first version read the sweeps' results back wrongly, so the bench stopped after its
       runs. Those runs' figures above were re-read from their own raw files by the mended code, with its
       two short gm runs run then (an own script). They are not from a second run of the bench.
     - Not mended: `loop_tran`'s loop run is one transient (pending `loop_tran-time`), and the benches'
       sum (pending `bench-time`).
123. **The spine bench hung at ff on one mismatch sample** (the clean clone's CI run of d9f60a3, 27 Dec from
     06:35, whose loop sign-off failed on it alone). At ff (-40 C, 1.89 V) with mismatch seed 17 the
     operating point of div8's held latches failed in gmin and source stepping with the deck's 1 TOhm shunt,
     and ngspice's transient operating point then ran past the bench's 5 minutes (an own run of that deck
     was still in it when stopped after about 3 minutes). The deck converges without div8. The clean
     clone's CI run of 0513539 had one spine sample past the 2 minutes of then (failures 119); that may have
     been the same sample, read then as the slow host. Fix: a 1 GOhm shunt (option rshunt), at which source
     stepping completes there (an own run of that deck: 6 s). A nodeset of div8's reset state, and the
     sine's phase moved a quarter cycle, did not help.
     - Own signoff sim runs of the spine bench at tt, ss and ff (27 Dec, /work/r_sp_tt, ss, ff): every
       sample ran. Against that CI run's other 92 runs, skew_ps moved by at most 0.005 ps, the duties by
       0.017 % and power_mw by 0.001 mW.
     - The rest of that CI run: every other row had its figure. `loop_tran` took 57.6 and 58.6 minutes at
       tt and ss from its folder's first file to its figures, against the 60-minute cap, and 55.2 at
       ff; `dco` took 1781-1858 s a corner with its runs at once (failures 122); the loop's sign-off took
       5096 s. So `loop_tran` still sits at its cap on such a host (pending `loop_tran-time`).
