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
