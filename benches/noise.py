#!/usr/bin/env python3
"""Noise-source bench (specification, The check: row jitter, its sources; design review, Review of the
first loop, E): each noise source of the loop at one corner, kept apart, as open-loop figures that the
model shapes later.

The corner's models come from $SIGNOFF_HEADER and the cells from $SIGNOFF_NETLIST; every deck, raw file
and log is written in $SIGNOFF_DIR. Every figure comes from an ngspice run made here; a failed run, a
missing vector, a missing node or an unparsed line exits non-zero with the reason on stderr. Every
loop is bounded by a count. One ngspice process at a time, one thread each.

The DCO (coil_pi and the dco block, its active part: the pair with its DAC, the coarse and the fine bank;
with the bias, dco_buf and cml_buf into 200 fF a side, as in the DCO bench) at coarse code 32 (the middle code) and fine code 128, the current code 0:

  run "pre" (transient, one DCO, 80 ns): the frequency f_est and the tank amplitude.
  run "isf" (transient, trap, one fixed step of 1/100 of a period): two identical DCOs in one deck, A
      and B, on one time grid, T_START (80 ns) of start-up before the first kick. A gets N_KICK charge
      kicks into tp, one every (KICK_CYCLES + 1/N_KICK) periods of f_est,
      so the kicks sweep the cycle's phase: each a current pulse of 8 ps (a fortieth of a period),
      carrying a charge dq of 1 % of q_max. The phase shift of kick k is read from the zero crossings of
      v(tp) - v(tn): dphi_k = -2 pi f0 (D_k - D_{k-1}), D_k the mean of t_A - t_B over the crossings
      from T_SETTLE_KICK after the kick to the next. Gamma(phi) = dphi q_max / dq (impulse sensitivity of a
      charge into tp; Hajimiri and Lee), phi measured from the rising zero crossing of v(tp) - v(tn) of B.
      q_max = C_node V_node: the single-ended tank capacitance 2 / ((2 pi f0)^2 L_diff), L_diff the coil's
      2.0 nH (specification, Conditions: coil), times the single-ended amplitude. Gamma is fitted with a
      Fourier series to the 5th harmonic; Gamma_rms and Gamma_dc come from the fit. The run ends with
      the last kick's window.
      B gives the cycle's bias points (one period before the first kick, N_PHASE samples), the time
      averages of tp, tn, ct over the 20 ns before it, and the dco block's supply current (its vdd feeds
      only the core's DAC and drivers, here from its own source: P_DCO = vdd x that current).
  run "steps" (transient, trap, one fixed step of 1/50 of a period: the kit notes' step for a frequency):
      B again and C, identical, on one time grid. C gets a step of DI_STEP into its centre tap ct (the
      DAC's output) T_QUIET after the start-up, and T_STEP_I later a step of DV_STEP in series with the
      fine bank's vbf pin; each step's frequency change C - B is read over T_STEP_I or T_STEP_V from the
      crossings (in 5 ns windows, less the slope over the T_QUIET before the step) and fitted as
      K_slow + (K_fast - K_slow) exp(-t / tau): df/dI of the tail current and df/dvbf, fast and settled.
      The run ends when the vbf step's watch does.
      Every transient of this bench runs with KLU (`.option klu`; its .noise runs keep the default
      solver, which KLU breaks).
  run "pair" (.op and .noise, N_PHASE bias points): one pair device, copied from the dco block with its
      sizes: every device of the tp side (drain on tp, gate on tn) in parallel, each with its own sizes as
      the netlist gives them (the schematic's one instance with its m; an extraction's single fingers),
      with ideal sources at the terminal voltages of the cycle's phase j; its drain-current noise S_j(f)
      through a noiseless current-controlled source. Cyclostationary (Hajimiri and Lee):
        white:    W = mean_j Gamma(phi_j)^2 S_j(f0) / q_max^2
        low f:    F(f) = ( mean_j Gamma(phi_j) sqrt(S_j(f) - S_j(f0)) )^2 / q_max^2
                  (the excess over the white level, taken as one noise process modulated over the cycle)
        L_pair(f) = 2 (W + F(f)) / (2 (2 pi f)^2)     (the two devices; tn's ISF is tp's shifted by pi)
  run "tank" (.op and .noise at f0): the whole DCO held at the cycle's mean voltages on tp, tn and ct by
      ideal sources; the short-circuit noise currents i_d = i_tp - i_tn and i_c = i_tp + i_tn, split by
      device into the coil, the coarse bank, the fine bank and the loads (dco_buf, cml_buf). The dco block
      is run whole and its devices are grouped by part (spicelib.dco_part; the pair apart): with tp, tn
      and ct held by ideal sources the parts' short-circuit noise currents add, so a part kept in but not
      counted here (the pair, counted in run "pair"; the DAC, whose current goes into the held ct)
      changes no other part's share. These are
      white near f0 and enter through the odd and even parts of the ISF, g = Gamma / q_max (the even part
      without its dc term, which would take noise near dc):
        L(f) = (g_odd,rms^2 S_d(f0) + g_even,ac,rms^2 S_c(f0)) / (2 (2 pi f)^2)
      (their low-frequency noise reaches the tank only through the MIMs or a coil that shorts it, and is
      left out here; the fine bank's low-frequency path is the one below).
  run "lf" (.op and .noise, 10 kHz to 50 MHz): the DAC's output current into ct (ct, tp and tn held, no
      coil: the tail current is the DAC's; the dco block whole, its coarse bank's noise going into the held
      tp and tn), and the fine bank's inner nodes' common level (v(fp) + v(fn))/2;
      split by device into the DAC (the core's devices, its diode and the mirror-gate filter), the bias
      cell (its ibias_dco and vbf) and the fine bank's own resistors. These move the frequency:
        S_f(f) = |K(f)|^2 S_x(f),  L(f) = S_f(f) / (2 f^2),
        K_I(f) = K_slow + (K_fast - K_slow) j2pi f tau / (1 + j2pi f tau) for the DAC's current,
        K_V = df/dvbf settled for the inner nodes' level (the .noise already has their RC filter).
      The DAC's share (dac, and the bias cell through the DAC) is review E's figure.

Each DCO source's L(f) is integrated over the band (model.noise.BAND_HZ) as the free-running DCO's
jitter at f0 (model.noise.jitter_rms_s): j_<source>_fs. E's share in a loop is also given for a
first-order loop, L(f) f^2 / (f^2 + fc^2), fc = 2 MHz (architecture, Budgets: loop bandwidth) and
10 MHz (specification: loop bandwidth); a first estimate, stated as such. dco_fom_db is
model.noise.fom_db at 1 MHz of the sum of the DCO's sources, at P_DCO.

In-loop sources (white phase noise at the reference's rate): the edge that the detector samples, traced
back through every switching node of its path, each node by the charge method from its own devices at
the edge's bias point:
  runs "chain" (dco_buf, both div2_tspc and div8 from the tank's sine: f0, amplitude and mean level of
      the isf run; div_p rising), "rx" (ref_rx on the specified reference, ck rising, after 300 ns) and
      "bbpd" (ck rising with div_p rising and div_n falling at the same instant, with div_p's slope): at
      each node's edge, the terminal voltages of every device with its drain or source on the node, and
      the node's slope s at mid-rail.
  runs "<block>_dev" (.op and .noise): those devices alone at those voltages: their current into the node
      I_n (the charging current) and their current noise S(f) into it; t_d = (vdd/2) / s:
        sigma_t^2 = S(f_hi) t_d / 2 / I_n^2 + integral_band (S(f) - S(f_hi)) df (t_d / I_n)^2
      (white: the charge noise gathered over t_d; low-frequency: a steady current error over t_d),
      f_hi = 1 GHz. Devices in series behind the node's own are left out (a first estimate).
  The self-biased linear stages on a sine (ref_rx's slicer, dco_buf's first inverter): .noise at their
      operating point, the output's noise from 10 kHz to 10 GHz over (gain at 100 MHz x the input's slope)
      (runs "rx_lin", "buf_lin").
  bbpd: its front inverters' outputs (ia, ib) and the StrongARM's integration nodes (x1, x2, first fall
      after the clock edge); near a balanced decision the front inverters' edges race through the latch,
      and the integration nodes' time error is taken one for one as the decision's (a first estimate).
  A white sampled edge jitter puts (f_ref/2 - 10 kHz) / (f_ref/2) of its power in the band.
  j_ref_rx_fs, j_dco_buf_fs, j_div2_tspc_fs (both), j_div8_fs, j_bbpd_fs: rms time error an edge, fs,
  each node's share on stderr. The reference source's own phase noise is not given by the specification
  and is not here.

Also printed: j_dco_fs (all DCO sources), j_tail_fs (review E: the tail current's noise, the DAC's own
and the bias cell's through it), j_tail_loop2mhz_fs, j_tail_loop10mhz_fs, j_dco_loop2mhz_fs,
j_dco_loop10mhz_fs (shaped by the first-order loop above), dco_l1m_dbc, dco_f0_ghz, dco_p_mw,
isf_gamma_rms, isf_gamma_dc, kdco_tail_fast_khz_per_ua, kdco_tail_settled_khz_per_ua,
kdco_vbf_settled_khz_per_mv.
Left out, and said so here: the coarse plates' and the CML tail's low-frequency paths (no frequency
sensitivity measured for them), the low-frequency noise of the coil, the banks and the loads (blocked by
MIMs or shorted by the coil), supply noise (specification, Conditions: not in these rows).

Writes noise_sources.json in $SIGNOFF_DIR: per DCO source, offsets (Hz) and L (dBc/Hz); per in-loop
source its rms edge jitter (s), as white phase noise at the reference's rate; and the ISF samples.
"""
import json
import math
import os
import re
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))
import spicelib  # noqa: E402
from model import noise as mnoise  # noqa: E402

BENCH = "noise"
KQ = 1.380649e-23
QE = 1.602176634e-19

BAND = 32            # coarse code of the DCO runs: the middle code
FINE = 128           # fine code of the DCO runs
IB_CODE = 0          # current code: the lowest (the loop's default)
L_DIFF = 2.0e-9      # the coil's differential inductance (specification, Conditions: coil)
N_KICK = 20          # charge kicks in the isf run (20 to 50 give the ISF; 20 samples a 5th-harmonic fit's 11 terms)
KICK_CYCLES = 17     # whole periods between kicks (5.4 ns at 3.2 GHz: the read window from T_SETTLE_KICK to
                     # the next kick holds 13 or more crossings)
KICK_FRAC = 0.01     # kick charge over q_max
T_KICK = 8e-12       # kick pulse: 2 ps up, 4 ps flat, 2 ps down (6 ps of full current)
T_SETTLE_KICK = 3e-9  # crossings read from this long after a kick (the amplitude settles in a few ns: Gamma
                      # read 3-4.9 ns after each kick is within 0.1 % of 4-6.8 ns, at tt)
T_PRE = 80e-9        # pre run
T_START = 80e-9      # start-up before the first kick and before C's first step (the pre run is steady by 60 ns;
                     # B's mean tp, ct and vbf over 60-80 ns within 0.4 mV of 80-100 ns at tt)
DI_STEP = 10e-6      # DAC current step into ct (about 0.3 % of the tail current)
DV_STEP = 0.01       # step in series with the fine bank's vbf pin
T_STEP_I = 30e-9     # the tail-current step observed this long (its time constant is 3-8 ns)
T_STEP_V = 150e-9    # the vbf step observed this long (its time constant is about 50 ns)
T_QUIET = 20e-9      # before each step: the base line of the copies' frequency difference
N_PHASE = 16         # bias points over one cycle
STEPS_PER_CYCLE = 100        # the isf run (impulse sensitivity)
STEPS_PER_CYCLE_STEP = 50    # the steps run (frequency: the kit notes' 50 a cycle)
F_HI = 1e9           # white level of the in-loop devices' current noise
FC_LOOP = (2e6, 10e6)
MAX_RUNS = 40

_runs = [0]


def die(msg):
    spicelib.die(BENCH, msg)


def log(msg):
    print(f"{BENCH}: {msg}", file=sys.stderr, flush=True)


BAD = re.compile(r"\berror\b|simulation interrupted|failed!|timestep too small|failed to load|cannot open|"
                 r"singular matrix|no such vector|not found|unknown|iteration limit|aborted|"
                 r"can't find|could not find", re.I)
# the operating point may meet a singular matrix on its first Newton pass and still converge by ngspice's
# own stepping: that warning, directly followed by "Source stepping completed" or by the start and end of
# dynamic gmin stepping, is the only one allowed (the chain deck at ff, -40 C meets it at div8's reset
# latch, xd8.r, whose devices all start off; failures 115)
STEPPING_OK = re.compile(r"^Warning: singular matrix:[^\n]*\n\s*\n(Note: Source stepping completed"
                         r"|Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed)", re.M)


def run(env, name, deck):
    """One ngspice batch run in the run folder; returns the log text."""
    _runs[0] += 1
    if _runs[0] > MAX_RUNS:
        die(f"more than {MAX_RUNS} ngspice runs")
    path = os.path.join(env["dir"], f"noise_{name}.sp")
    with open(path, "w") as f:
        f.write(deck)
    t0 = time.time()
    logp = os.path.join(env["dir"], f"noise_{name}.log")
    text = spicelib.run_ngspice(BENCH, path, logp, bad=re.compile(r"(?!)"))
    rest = STEPPING_OK.sub("Note: stepping completed", text)
    found = [ln for ln in rest.splitlines() if BAD.search(ln)]
    if found:
        die(f"ngspice on {path}: " + " | ".join(found[:5]) + f" (log {logp})")
    log(f"run {name}: {time.time() - t0:.0f} s")
    return text


def raw(env, name):
    return spicelib.read_raw(BENCH, os.path.join(env["dir"], name))


def need(r, key, what):
    if key not in r:
        die(f"{what}: vector {key} missing")
    return r[key]


# ---------------------------------------------------------------- netlist
def parse_cells(text):
    """name -> (ports, [(instance, nets, model, parameters as one string)]) from the netlist
    (spicelib.parse_subckts, its parameters written back as name=value words)."""
    return {name: (ports, [(inst, nets, model, " ".join(f"{k}={v}" for k, v in params.items()))
                           for inst, nets, model, params in devs])
            for name, (ports, devs) in spicelib.parse_subckts(text).items()}


def mos_devices(cells, cell):
    if cell not in cells:
        die(f"the netlist has no subckt {cell}")
    return [(n, nets, m, p) for n, nets, m, p in cells[cell][1] if "fet" in m and len(nets) == 4]


# ---------------------------------------------------------------- the DCO decks
FT = [f"ft{k}" for k in range(15)]
FB = [f"fb{k}" for k in range(4)]
CC = [f"c{k}" for k in range(6)]
IB = [f"ib{k}" for k in range(3)]


def code_sources(vdd):
    out = []
    for k in range(6):
        out.append(f"Vc{k} c{k} 0 dc {vdd if (BAND >> k) & 1 else 0}")
    for k in range(15):
        out.append(f"Vft{k} ft{k} 0 dc {vdd if k < (FINE >> 4) else 0}")
    for k in range(4):
        out.append(f"Vfb{k} fb{k} 0 dc {vdd if (FINE >> k) & 1 else 0}")
    out.append("Vfd fd 0 dc 0")
    for k in range(3):
        out.append(f"Vib{k} ib{k} 0 dc {vdd if (IB_CODE >> k) & 1 else 0}")
    # bias and DCO on one enable (pll_top's bias_en and dco_en); fast 0: the mirror-gate filter's bypass
    # open, the product's state from band search on, so that the DAC's noise passes through the filter
    out.append(f"Ven en 0 dc {vdd}")
    out.append("Vfast fast 0 dc 0")
    return "\n".join(out)


# the dco block's nets in the tank and lf runs (its ports' order, vdd the common supply, vss ground)
DCO_NETS = ["tp", "tn", "ct", "en"] + IB + ["ibias", "fast"] + CC + FT + FB + ["fd", "vbf", "vdd", "0"]


def dco(p):
    """One DCO with its loads (as pll_top joins them), its top nets prefixed p; code lines shared.
    The dco block's vdd (the core's DAC and drivers only) is its own supply {p}vddc; vbf reaches the fine
    bank through V{p}vbf (0 V, or a step)."""
    return f"""\
V{p}vddc {p}vddc 0 dc {{vdd}}
X{p}bias en {p}ibias {p}ibias_cml {p}vbfo vdd 0 bias
X{p}coil {p}lp {p}ln {p}lct 0 coil_pi
X{p}trunk {p}lp {p}ln {p}lct {p}tp {p}tn {p}ct dco_trunk
X{p}dco {p}tp {p}tn {p}ct en ib0 ib1 ib2 {p}ibias fast {' '.join(CC)} {' '.join(FT)} {' '.join(FB)} fd {p}vbf
+ {p}vddc 0 dco
X{p}buf {p}tp {p}tn {p}ck vdd 0 dco_buf
X{p}cml {p}tp {p}tn {p}outp {p}outn {p}ibias_cml vdd 0 cml_buf
C{p}outp {p}outp 0 200f
C{p}outn {p}outn 0 200f
I{p}start {p}tn {p}tp pulse(0 1m 0.1n 10p 10p 100p 1)
"""


def head(env):
    return (f".include {env['header']}\n.include {env['netlist']}\n{spicelib.trunk_include(BENCH)}"
            f"Vdd vdd 0 dc {{vdd}}\n{code_sources(env['vdd'])}\n")


def vdiff_crossings(r, p, what):
    t = need(r, "time", what)
    vd = need(r, f"v({p}tp)", what) - need(r, f"v({p}tn)", what)
    up = spicelib.edges(t, vd, 0.0, True)
    dn = spicelib.edges(t, vd, 0.0, False)
    return t, up, np.sort(np.concatenate([up, dn]))


def run_pre(env):
    dt = 4e-12
    deck = f"""* noise bench: pre run, one DCO
{head(env)}
Vbvbf bvbfo bvbf dc 0
{dco('b')}
.option method=trap klu
.control
set num_threads=1
set filetype=binary
tran {dt:.4e} {T_PRE:.4e} 0 {dt:.4e}
write noise_pre.raw v(btp) v(btn)
.endc
.end
"""
    run(env, "pre", deck)
    r = raw(env, "noise_pre.raw")
    t, up, _ = vdiff_crossings(r, "b", "pre")
    w = up[up > 0.75 * T_PRE]
    if len(w) < 20:
        die(f"pre: only {len(w)} rising crossings in the last quarter: no steady oscillation")
    f_est = 1.0 / np.polyfit(np.arange(len(w)), w, 1)[0]
    m = t > 0.75 * T_PRE
    amp = 0.5 * (np.max(r["v(btp)"][m] - r["v(btn)"][m]) - np.min(r["v(btp)"][m] - r["v(btn)"][m])) / 2
    log(f"pre: f {f_est / 1e9:.5f} GHz, single-ended amplitude {amp:.3f} V")
    return f_est, amp


def run_isf(env, f_est, amp):
    """The impulse sensitivity (run "isf": A kicked, B as is, STEPS_PER_CYCLE a period) and the tail-current
    and vbf steps (run "steps": C stepped, B as is, STEPS_PER_CYCLE_STEP a period), as two transients."""
    kick = run_kicks(env, f_est, amp)
    kick.update(run_steps(env, f_est, kick["f0"]))
    return kick


def tran_control(dt, t_stop, save, raw_name):
    """The end of the two DCO transients' decks (isf, steps): trap with KLU, one fixed step dt to t_stop,
    the vectors save written to raw_name."""
    vecs = " ".join(save)
    return f""".option method=trap klu
.control
set num_threads=1
set filetype=binary
save {vecs}
tran {dt:.4e} {t_stop:.6e} 0 {dt:.4e}
write {raw_name} {vecs}
.endc
.end
"""


def run_kicks(env, f_est, amp):
    period = 1.0 / f_est
    dt = math.floor(period / STEPS_PER_CYCLE / 1e-14) * 1e-14
    c_node = 2.0 / ((2 * math.pi * f_est) ** 2 * L_DIFF)
    dq = KICK_FRAC * c_node * amp
    i_kick = dq / (T_KICK - 2e-12)
    spacing = (KICK_CYCLES + 1.0 / N_KICK) * period
    kicks = [T_START + k * spacing for k in range(N_KICK)]
    pts = ["0 0"]
    for tk in kicks:
        pts += [f"{tk:.6e} 0", f"{tk + 2e-12:.6e} {i_kick:.6e}", f"{tk + 6e-12:.6e} {i_kick:.6e}",
                f"{tk + 8e-12:.6e} 0"]
    t_stop = kicks[-1] + spacing
    rows = [" ".join(pts[i:i + 6]) for i in range(0, len(pts), 6)]
    kick_src = "Iakick 0 atp pwl(\n+ " + "\n+ ".join(rows) + " )"
    save = ["v(atp)", "v(atn)", "v(btp)", "v(btn)", "v(bct)", "i(vbvddc)", "v(bvbf)"]
    deck = f"""* noise bench: impulse sensitivity (charge kicks into A's tp); B as is
{head(env)}
Vavbf avbfo avbf dc 0
Vbvbf bvbfo bvbf dc 0
{dco('a')}
{dco('b')}
{kick_src}
{tran_control(dt, t_stop, save, "noise_isf.raw")}"""
    log(f"isf: step {dt * 1e12:.2f} ps, {N_KICK} kicks of {dq * 1e15:.2f} fC ({i_kick * 1e3:.3f} mA for 6 ps), "
        f"to {t_stop * 1e9:.0f} ns")
    run(env, "isf", deck)
    r = raw(env, "noise_isf.raw")
    t = need(r, "time", "isf")
    _, up_b, all_b = vdiff_crossings(r, "b", "isf")
    _, _, all_a = vdiff_crossings(r, "a", "isf")
    t0 = T_START - 10e-9
    ca = all_a[all_a > t0]
    cb = all_b[all_b > t0]
    # the copies are identical up to the first kick and drift apart slowly after it: crossings pair up by
    # count, and the shift moves by far less than a half period from one crossing to the next
    n = min(len(ca), len(cb))
    if max(len(ca), len(cb)) - n > 2:
        die(f"isf: A and B have {len(ca)} and {len(cb)} crossings after the start")
    ca, cb = ca[:n], cb[:n]
    d = ca - cb
    if abs(d[0]) > 1e-15 or np.max(np.abs(np.diff(d))) > period / 8:
        die("isf: the crossings of A and B do not pair up (a jump of over an eighth of a period)")
    if np.max(np.abs(d)) > 0.4 * period:
        die(f"isf: A and B drifted {np.max(np.abs(d)) / period:.2f} of a period apart: kicks too large")
    # steady period and frequency of B before the kicks
    wb = up_b[(up_b > T_START - 40e-9) & (up_b < T_START)]
    if len(wb) < 50:
        die("isf: B has too few crossings before the first kick")
    f0 = 1.0 / np.polyfit(np.arange(len(wb)), wb, 1)[0]
    m = (t > T_START - 40e-9) & (t < T_START)
    vd = r["v(btp)"][m] - r["v(btn)"][m]
    amp0 = (np.max(vd) - np.min(vd)) / 4.0            # single-ended amplitude
    c_node0 = 2.0 / ((2 * math.pi * f0) ** 2 * L_DIFF)
    qmax = c_node0 * amp0
    # before the first kick the copies must agree
    pre = d[cb < T_START]
    if np.max(np.abs(pre)) > 1e-15:
        die(f"isf: the two DCOs differ by {np.max(np.abs(pre)):.3e} s before any kick")
    dmean, phase = [], []
    for k, tk in enumerate(kicks):
        t_end = kicks[k + 1] if k + 1 < N_KICK else min(kicks[k] + spacing, t_stop)
        sel = (cb > tk + T_SETTLE_KICK) & (cb < t_end - 0.2e-9)
        if sel.sum() < 10:
            die(f"isf: kick {k}: only {sel.sum()} crossings in its window")
        dmean.append(np.mean(d[sel]))
        spread = np.ptp(d[sel])
        if spread > 0.2 * abs(dmean[-1] - (dmean[-2] if k else 0.0)) + 2e-16:
            log(f"isf: kick {k}: crossing shift spread {spread * 1e15:.2f} fs in its window "
                f"(step {abs(dmean[-1] - (dmean[-2] if k else 0.0)) * 1e15:.2f} fs)")
        tc = tk + T_KICK / 2
        prev = up_b[up_b <= tc]
        nxt = up_b[up_b > tc]
        if not len(prev) or not len(nxt):
            die(f"isf: kick {k} has no crossing of B about it")
        phase.append(2 * math.pi * (tc - prev[-1]) / (nxt[0] - prev[-1]))
    dmean = np.array(dmean)
    dphi = -2 * math.pi * f0 * np.diff(np.concatenate([[0.0], dmean]))
    g = dphi / dq                                     # rad per coulomb
    phase = np.array(phase)
    fit = fourier_fit(phase, g, 5)
    # one period of B before the first kick: the bias points
    tb0 = up_b[up_b < T_START - 5e-9][-1]
    tb1 = up_b[up_b > tb0][0]
    phases = np.arange(N_PHASE) / N_PHASE
    ts = tb0 + phases * (tb1 - tb0)
    bias = {"vtp": np.interp(ts, t, r["v(btp)"]), "vtn": np.interp(ts, t, r["v(btn)"])}
    m2 = (t > T_START - 20e-9) & (t < T_START)
    avg = {k: float(np.trapezoid(r[v][m2], t[m2]) / (t[m2][-1] - t[m2][0]))
           for k, v in (("vtp", "v(btp)"), ("vtn", "v(btn)"), ("vct", "v(bct)"), ("ivdd", "i(vbvddc)"),
                        ("vbf", "v(bvbf)"))}
    return dict(f0=f0, amp=amp0, qmax=qmax, dq=dq, phase=phase, g=g, fit=fit,
                bias_phase=2 * math.pi * phases, bias=bias, avg=avg)


def run_steps(env, f_est, f0):
    """C's steps against B (run "steps"): the tail current T_QUIET after the start-up, then vbf T_STEP_I
    later; a fixed step of 1/STEPS_PER_CYCLE_STEP of a period (the frequency rule: both copies on one time
    grid, so the trap's period error is common to C and B and leaves their difference)."""
    period = 1.0 / f_est
    dt = math.floor(period / STEPS_PER_CYCLE_STEP / 1e-14) * 1e-14
    t_i = T_START + T_QUIET               # C's steps: tail current, then vbf
    t_v = t_i + T_STEP_I
    t_stop = t_v + T_STEP_V
    save = ["v(btp)", "v(btn)", "v(ctp)", "v(ctn)"]
    deck = f"""* noise bench: steps of C's tail current and vbf; B as is
{head(env)}
Vbvbf bvbfo bvbf dc 0
Vcvbf cvbfo cvbf pwl(0 0 {t_v:.6e} 0 {t_v + 50e-12:.6e} {DV_STEP})
{dco('b')}
{dco('c')}
Icstep 0 cct pwl(0 0 {t_i:.6e} 0 {t_i + 50e-12:.6e} {DI_STEP:.6e})
{tran_control(dt, t_stop, save, "noise_steps.raw")}"""
    log(f"steps: step {dt * 1e12:.2f} ps, tail current at {t_i * 1e9:.0f} ns, vbf at {t_v * 1e9:.0f} ns, "
        f"to {t_stop * 1e9:.0f} ns")
    run(env, "steps", deck)
    r = raw(env, "noise_steps.raw")
    _, _, all_b = vdiff_crossings(r, "b", "steps")
    _, _, all_c = vdiff_crossings(r, "c", "steps")
    t0 = T_START - 10e-9
    cb = all_b[all_b > t0]
    cc = all_c[all_c > t0]
    n = min(len(cb), len(cc))
    if max(len(cb), len(cc)) - n > 2:
        die(f"steps: B and C have {len(cb)} and {len(cc)} crossings after the start")
    cb, cc = cb[:n], cc[:n]
    dcs = cc - cb
    if abs(dcs[0]) > 1e-15 or np.max(np.abs(np.diff(dcs))) > period / 8:
        die("steps: the crossings of C and B do not pair up (a jump of over an eighth of a period)")
    if np.max(np.abs(dcs)) > 0.4 * period:
        die(f"steps: C and B drifted {np.max(np.abs(dcs)) / period:.2f} of a period apart: steps too large")
    if np.max(np.abs(dcs[cb < t_i])) > 1e-15:
        die("steps: C and B differ before C's first step")
    k_i = step_fit(cb, dcs, f0, t_i, "tail current", DI_STEP, T_STEP_I)
    k_v = step_fit(cb, dcs, f0, t_v, "vbf", DV_STEP, T_STEP_V)
    return dict(k_i=k_i, k_v=k_v)


def fourier_fit(phi, y, nh):
    cols = [np.ones_like(phi)]
    for h in range(1, nh + 1):
        cols += [np.cos(h * phi), np.sin(h * phi)]
    a = np.array(cols).T
    coef, *_ = np.linalg.lstsq(a, y, rcond=None)
    resid = y - a @ coef
    return {"coef": coef, "nh": nh, "resid_rms": float(np.sqrt(np.mean(resid ** 2)))}


def fourier_eval(fit, phi):
    c = fit["coef"]
    y = np.full_like(np.asarray(phi, dtype=float), c[0])
    for h in range(1, fit["nh"] + 1):
        y = y + c[2 * h - 1] * np.cos(h * phi) + c[2 * h] * np.sin(h * phi)
    return y


def fourier_parts(fit):
    """rms of the whole, of the odd and even harmonics (dc in the even part), and the dc term."""
    c = fit["coef"]
    odd = sum((c[2 * h - 1] ** 2 + c[2 * h] ** 2) / 2 for h in range(1, fit["nh"] + 1, 2))
    even = c[0] ** 2 + sum((c[2 * h - 1] ** 2 + c[2 * h] ** 2) / 2 for h in range(2, fit["nh"] + 1, 2))
    return math.sqrt(odd + even), math.sqrt(odd), math.sqrt(even), c[0]


def step_fit(cb, d, f0, t_s, what, size, t_watch):
    """Frequency change of A against B after a step at t_s: slopes of the crossing shift over 5 ns
    windows, fitted with K_slow + (K_fast - K_slow) exp(-(t - t_s)/tau). Returns Hz per unit of step."""
    from scipy.optimize import curve_fit
    base_sel = (cb > t_s - T_QUIET + 2e-9) & (cb < t_s)
    if base_sel.sum() < 10:
        die(f"isf: too few crossings before the {what} step")
    base = np.polyfit(cb[base_sel], d[base_sel], 1)[0]
    tw, df = [], []
    w = 5e-9
    for k in range(int((t_watch - 1e-9) // w)):           # every window ends before the watch does
        a0 = t_s + 1e-9 + k * w
        sel = (cb > a0) & (cb < a0 + w)
        if sel.sum() < 10:
            die(f"isf: too few crossings after the {what} step")
        slope = np.polyfit(cb[sel], d[sel], 1)[0] - base
        tw.append(a0 + w / 2 - t_s)
        df.append(-slope * f0)             # crossings later and later: A is slower
    tw, df = np.array(tw), np.array(df)

    def model(x, ks, kf, tau):
        return ks + (kf - ks) * np.exp(-x / tau)

    # least squares in two steps: for each tau of a log grid (1 ns to ten watches) the model is linear in
    # ks and kf, so the best (ks, kf) and its residual are exact; the grid's best tau then seeds a bounded
    # curve_fit over tau's grid range (from a fixed start alone, curve_fit did not converge on the tail
    # step at ff after issue 13's coupled coil: failures 100). The grid's own fit stands where the polish
    # doesn't converge or fits worse.
    best = None
    for tau_g in np.geomspace(1e-9, 10 * t_watch, 241):
        e = np.exp(-tw / tau_g)
        a = np.column_stack([1.0 - e, e])
        (ks_g, kf_g), *_ = np.linalg.lstsq(a, df, rcond=None)
        r = float(np.sum((df - a @ np.array([ks_g, kf_g])) ** 2))
        if best is None or r < best[0]:
            best = (r, [ks_g, kf_g, tau_g])
    p = best[1]
    try:
        q, _ = curve_fit(model, tw, df, p0=p, bounds=([-np.inf, -np.inf, 1e-9], [np.inf, np.inf, 10 * t_watch]),
                         maxfev=2000)
        if np.sum((df - model(tw, *q)) ** 2) <= best[0]:
            p = list(q)
    except (RuntimeError, ValueError) as e:
        log(f"isf: {what} step: the polish of the grid's fit did not converge ({e}); the grid's fit stands")
    ks, kf, tau = p
    if not 0 < tau < 10 * t_watch:
        # no slow part to speak of: a constant
        ks = kf = float(np.mean(df[len(df) // 2:]))
        tau = 1e-9
    resid = float(np.sqrt(np.mean((df - model(tw, *p)) ** 2)))
    log(f"isf: {what} step: df fast {kf / 1e3:.1f} kHz, settled {ks / 1e3:.1f} kHz, tau {tau * 1e9:.1f} ns "
        f"(fit residual {resid / 1e3:.2f} kHz)")
    return {"fast": kf / size, "slow": ks / size, "tau": float(tau), "t": tw.tolist(), "df": df.tolist()}


# ---------------------------------------------------------------- .noise helpers
SUFFIXES = re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_1overf|_thermal)$")


DCO_PORTS = spicelib.DCO_PORTS


def dco_parts(cells, inst, portmap):
    """{device path in the deck (inst.x...): part} for the dco block instance `inst` whose ports meet the
    deck's nets `portmap`, for the schematic and an extraction alike: the part from the device's nets
    (spicelib.dco_part: xcore, xcoarse, xfine); of the devices that touch only tp, tn and vss, the pair's
    transistors are "pair" and the fixed capacitor the coarse bank's."""
    if "dco" not in cells:
        die("the netlist has no subckt dco")
    if cells["dco"][0] != DCO_PORTS:
        die(f"the dco block's ports are {' '.join(cells['dco'][0])}, not {' '.join(DCO_PORTS)}")
    out = {}
    for path, nets, model, _ in spicelib.flat_devices(cells, "dco", portmap, inst + "."):
        part = spicelib.dco_part(nets, portmap)
        if part is None:
            part = "pair" if "fet" in model else "xcoarse"
        out[path] = part
    if "pair" not in out.values():
        die("the dco block: no pair device (touching only tp, tn and vss)")
    return out


def group_noise(r, what, parts=None):
    """{top-level instance: summed PSD (V^2/Hz at the output)} from a noise1 plot's per-device vectors;
    `parts` ({device path: part}, dco_parts) puts a block's devices under their part's name in place of
    the block's instance (a device of the block not in it stays under the instance's name)."""
    parts = parts or {}
    names = [k for k in r if (k.startswith("onoise.") or k.startswith("onoise_")) and k != "onoise_spectrum"]
    totals = [k for k in names if not SUFFIXES.search(k)]
    if not totals:
        die(f"{what}: no per-device noise vectors")
    out = {}
    for k in totals:
        body = k[len("onoise") + 1:]
        names = body.split(".")
        key = names[1] if len(names) > 2 else "top"
        for n in range(len(names), 1, -1):
            path = ".".join(names[1:n])
            if path in parts:
                key = parts[path]
                break
        out[key] = out.get(key, 0.0) + r[k] ** 2
    s = need(r, "onoise_spectrum", what) ** 2
    tot = sum(out.values())
    bad = np.max(np.abs(tot / s - 1.0))
    if bad > 0.02:
        die(f"{what}: the devices' noise adds to {np.min(tot / s):.3f}..{np.max(tot / s):.3f} of the total")
    return out, s


def lf_grid():
    return mnoise.log_grid(*mnoise.BAND_HZ, points_per_decade=20)


def on_grid(f, s, grid):
    return np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(s, 1e-300))))


def run_pair(env, cells, isf):
    """One pair device: every transistor of the dco block with its drain on tp and its gate on tn, in
    parallel, each with its own sizes (the schematic's one instance and its m; an extraction's single
    fingers, which together are the same device as drawn)."""
    ports = cells["dco"][0]
    devs = spicelib.flat_devices(cells, "dco", dict(zip(ports, ports)), "")
    side = {(a, g): spicelib.pair_side(devs, a, g, "vss") for a, g in (("tp", "tn"), ("tn", "tp"))}
    if not side[("tp", "tn")] or len(side[("tp", "tn")]) != len(side[("tn", "tp")]):
        die("dco: did not find the cross-coupled pair (drain on one tank node, gate on the other, "
            f"{len(side[('tp', 'tn')])} and {len(side[('tn', 'tp')])} devices)")
    pair = side[("tp", "tn")]
    if any(n[3] != "vss" for _, n, _, _ in pair):
        die("dco: the pair's bulk is not on vss")
    # each device as written, tp on d, tn on g, vss on 0 (a finger written source-for-drain stays so)
    to = {"tp": "d", "tn": "g", "vss": "0"}
    xm = "\n".join(f"XM{i} {' '.join(to[n] for n in nets)} {model} " + " ".join(f"{k}={v}" for k, v in params.items())
                   for i, (_, nets, model, params) in enumerate(pair))
    log(f"pair: {len(pair)} device(s) on the tp side: {pair[0][2]} "
        + " ".join(f"{k}={v}" for k, v in pair[0][3].items()))
    bp = isf["bias"]
    alters = []
    for j in range(N_PHASE):
        alters.append(f"alter vdd_d dc = {bp['vtp'][j]:.6f}\nalter vdd_g dc = {bp['vtn'][j]:.6f}\n"
                      f"op\nprint i(vsense)\n"
                      f"noise v(inoise) vin dec 20 3e3 1e8\nsetplot noise1\nwrite noise_pair_lf{j}.raw all\ndestroy all\n"
                      f"noise v(inoise) vin lin 1 {isf['f0']:.6e} {isf['f0']:.6e}\n"
                      f"setplot noise1\nwrite noise_pair_hf{j}.raw all\ndestroy all")
    deck = f"""* noise bench: one pair device's drain-current noise at the cycle's bias points
.include {env['header']}
.include {env['netlist']}
Vdd_d dd 0 dc 0.4
Vdd_g g 0 dc 0.4
Vsense dd d 0
Hn inoise 0 Vsense 1
Vin nin 0 dc 0 ac 1
Rin nin 0 1k
{xm}
.control
set num_threads=1
set filetype=binary
{chr(10).join(alters)}
.endc
.end
"""
    text = run(env, "pair", deck)
    currents = [float(x) for x in re.findall(r"^i\(vsense\)\s*=\s*([-+0-9.eE]+)", text, re.M)]
    if len(currents) != N_PHASE:
        die(f"pair: {len(currents)} of {N_PHASE} operating points printed")
    grid = lf_grid()
    s_w, s_lf = [], []
    for j in range(N_PHASE):
        lf = raw(env, f"noise_pair_lf{j}.raw")
        hf = raw(env, f"noise_pair_hf{j}.raw")
        s_w.append(float(need(hf, "onoise_spectrum", "pair hf")[0] ** 2))
        s_lf.append(on_grid(need(lf, "frequency", "pair lf"), need(lf, "onoise_spectrum", "pair lf") ** 2, grid))
    s_w = np.array(s_w)
    s_lf = np.array(s_lf)
    g = fourier_eval(isf["fit"], isf["bias_phase"])
    white = float(np.mean(g ** 2 * s_w))
    excess = np.sqrt(np.maximum(s_lf - s_w[:, None], 0.0))
    low = np.mean(g[:, None] * excess, axis=0) ** 2
    s_phi = 2 * (white + low) / (2 * math.pi * grid) ** 2      # two devices
    log(f"pair: drain current {min(currents) * 1e3:.3f}..{max(currents) * 1e3:.3f} mA over the cycle; white "
        f"{np.sqrt(s_w.min()):.3e}..{np.sqrt(s_w.max()):.3e} A/rtHz; flicker excess at 10 kHz "
        f"{np.sqrt(np.max(s_lf[:, 0])):.3e} A/rtHz")
    return {"pair": 10 * np.log10(s_phi / 2)}


def dco_dc_deck(env, title, body, control):
    return f"""* noise bench: {title}
.include {env['header']}
.include {env['netlist']}
{spicelib.trunk_include(BENCH)}Vdd vdd 0 dc {{vdd}}
{code_sources(env['vdd'])}
Vin nin 0 dc 0 ac 1
Rin nin 0 1k
{body}
.control
set num_threads=1
set filetype=binary
{control}
.endc
.end
"""


def run_tank(env, isf, cells):
    """White noise currents into the tank at f0 from the coil, the banks and the loads (the dco block
    whole, its devices grouped by part; the pair and the core's DAC kept in but not counted here)."""
    a = isf["avg"]
    f0 = isf["f0"]
    body = f"""Vtp tpx 0 dc {a['vtp']:.6f}
Vtn tnx 0 dc {a['vtn']:.6f}
Vct ct 0 dc {a['vct']:.6f}
Vstp tpx tp 0
Vstn tnx tn 0
Bd id 0 v = i(Vstp) - i(Vstn)
Bc ic 0 v = i(Vstp) + i(Vstn)
Xbias en ibias ibias_cml vbf vdd 0 bias
Xcoil lp ln lct 0 coil_pi
Xtrunk lp ln lct tp tn ct dco_trunk
Xdco {' '.join(DCO_NETS)}
+ dco
Xbuf tp tn ck vdd 0 dco_buf
Xcml tp tn outp outn ibias_cml vdd 0 cml_buf
Coutp outp 0 200f
Coutn outn 0 200f
"""
    parts = dco_parts(cells, "xdco", dict(zip(DCO_PORTS, DCO_NETS)))
    control = (f"op\nnoise v(id) vin lin 1 {f0:.6e} {f0:.6e} 1\nsetplot noise1\nwrite noise_tank_d.raw all\n"
               f"destroy all\nnoise v(ic) vin lin 1 {f0:.6e} {f0:.6e} 1\nsetplot noise1\nwrite noise_tank_c.raw all")
    run(env, "tank", dco_dc_deck(env, "white noise currents into the tank at f0", body, control))
    gd, sd = group_noise(raw(env, "noise_tank_d.raw"), "tank i_d", parts)
    gc, sc = group_noise(raw(env, "noise_tank_c.raw"), "tank i_c", parts)
    _, g_odd, g_even, g_dc = fourier_parts(isf["fit"])
    g_even_ac = math.sqrt(max(g_even ** 2 - g_dc ** 2, 0.0))   # noise near the harmonics, not near dc
    grid = lf_grid()
    # the coil's source carries its landing's trunks too (dco_trunk: their metal's thermal noise)
    groups = {"coil": ["xcoil", "xtrunk"], "coarse": ["xcoarse"], "fine_white": ["xfine"], "loads": ["xbuf", "xcml"],
              "bias_white": ["xbias"]}
    out = {}
    for src, keys in groups.items():
        s_d = float(sum(gd.get(k, np.zeros(1))[0] for k in keys))
        s_c = float(sum(gc.get(k, np.zeros(1))[0] for k in keys))
        s_phi = (g_odd ** 2 * s_d + g_even_ac ** 2 * s_c) / (2 * math.pi * grid) ** 2
        out[src] = 10 * np.log10(s_phi / 2)
        log(f"tank: {src}: differential {math.sqrt(s_d):.3e} A/rtHz, common {math.sqrt(s_c):.3e} A/rtHz at f0")
    for k in ("xcore", "pair"):
        log(f"tank: {k} (kept in, not counted here): differential {math.sqrt(float(gd.get(k, [0.0])[0])):.3e} "
            f"A/rtHz, common {math.sqrt(float(gc.get(k, [0.0])[0])):.3e} A/rtHz at f0")
    known = set(k for ks in groups.values() for k in ks) | {"top", "xcore", "pair"}
    other = [k for k in gd if k not in known and float(np.max(gd[k])) > 1e-3 * float(sd[0])]
    if other:
        die(f"tank: noise from instances not in any source: {other}")
    return out


def run_lf(env, isf, cells):
    """Low-frequency noise of the DAC's output current and of the fine bank's inner nodes (the dco block
    whole, its devices grouped by part: the core's (the pair's noise goes into the held tp and tn), the
    fine bank's; the coarse bank's, kept in, reaches neither output)."""
    a = isf["avg"]
    try:
        fp, fn = (spicelib.inner_net(cells, "dco", f"xfine.{n}") for n in ("fp", "fn"))
    except KeyError as e:
        die(f"lf: the netlist's dco block: {e}")
    grid = lf_grid()
    body = f"""Vtp tp 0 dc {a['vtp']:.6f}
Vtn tn 0 dc {a['vtn']:.6f}
Vct ctx 0 dc {a['vct']:.6f}
Vsct ct ctx 0
Hct ict 0 Vsct 1
Xbias en ibias ibias_cml vbf vdd 0 bias
Xdco {' '.join(DCO_NETS)}
+ dco
Xcml tpc tnc outp outn ibias_cml vdd 0 cml_buf
Vtpc tpc 0 dc {a['vtp']:.6f}
Vtnc tnc 0 dc {a['vtn']:.6f}
Bs vs 0 v = 0.5 * (v(xdco.{fp}) + v(xdco.{fn}))
"""
    parts = dco_parts(cells, "xdco", dict(zip(DCO_PORTS, DCO_NETS)))
    control = ("op\nprint i(vsct)\n"
               "noise v(ict) vin dec 20 3e3 1e8 1\nsetplot noise1\nwrite noise_lf_i.raw all\ndestroy all\n"
               "noise v(vs) vin dec 20 3e3 1e8 1\nsetplot noise1\nwrite noise_lf_v.raw all")
    text = run(env, "lf", dco_dc_deck(env, "low-frequency noise of the tail current and the fine bank's level",
                                      body, control))
    m = re.search(r"^i\(vsct\)\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not m:
        die("lf: the DAC's current was not printed")
    i_dac = -float(m.group(1))
    ri = raw(env, "noise_lf_i.raw")
    rv = raw(env, "noise_lf_v.raw")
    gi, si = group_noise(ri, "lf tail current", parts)
    gv, sv = group_noise(rv, "lf fine level", parts)
    fi = need(ri, "frequency", "lf")
    fv = need(rv, "frequency", "lf")
    ki = isf["k_i"]
    w = 2 * math.pi * grid * ki["tau"]
    k_i2 = np.abs(ki["slow"] + (ki["fast"] - ki["slow"]) * (1j * w) / (1 + 1j * w)) ** 2
    k_v2 = isf["k_v"]["slow"] ** 2
    out = {}
    groups = {"dac": (gi, fi, ["xcore", "pair"], k_i2), "bias_tail": (gi, fi, ["xbias"], k_i2),
             "fine_level": (gv, fv, ["xfine"], k_v2), "bias_vbf": (gv, fv, ["xbias"], k_v2)}
    for src, (gr, f, keys, k2) in groups.items():
        s = sum(on_grid(f, gr[k], grid) for k in keys if k in gr)
        if np.isscalar(s):
            die(f"lf: no noise from {keys}")
        s_f = k2 * s
        out[src] = 10 * np.log10(s_f / (2 * grid ** 2))
    si_g = on_grid(fi, si, grid)
    log(f"lf: DAC current {abs(i_dac) * 1e3:.3f} mA; its noise {math.sqrt(si_g[0]):.3e} A/rtHz at 10 kHz, "
        f"{math.sqrt(float(np.interp(1e6, grid, si_g))):.3e} at 1 MHz, {math.sqrt(si_g[-1]):.3e} at 50 MHz "
        f"(bias cell's share at 1 MHz {math.sqrt(float(np.interp(1e6, fi, gi.get('xbias', fi * 0)))):.3e})")
    return out, i_dac


def db_sum(*ls):
    return 10 * np.log10(sum(10 ** (np.asarray(x) / 10) for x in ls))


def shaped_jitter(grid, l, f0, fc):
    s = 10 ** (l / 10) * grid ** 2 / (grid ** 2 + fc ** 2)
    return math.sqrt(2 * float(np.trapezoid(s, grid))) / (2 * math.pi * f0)



# ---------------------------------------------------------------- in-loop sources: edge jitter
def flatten(cells, inst, cell, portmap, out):
    """Every MOS device under instance inst of cell: (path, model, params, [global d, g, s, b])."""
    ports, devs = cells[cell]
    if len(ports) != len(portmap):
        die(f"{cell}: {len(ports)} ports, {len(portmap)} connected")
    pm = dict(zip(ports, portmap))

    def net(n):
        if n in pm:
            return pm[n]
        if n in ("0", "gnd"):
            return "0"
        return f"{inst}.{n}"
    for name, nets, model, params in devs:
        if model in cells:
            flatten(cells, f"{inst}.{name}", model, [net(n) for n in nets], out)
        elif "fet" in model:
            if len(nets) != 4:
                die(f"{cell}.{name}: expected 4 terminals")
            out.append((f"{inst}.{name}", model, params, [net(n) for n in nets]))
    return out


def trace_path(r, path, vdd, t_last, what):
    """path: [(net, rising)] input to output. The output's last edge in the run, then each earlier
    node's latest edge before the next one's, within 0.6 ns. Returns [(net, rising, t, slope)]."""
    t = need(r, "time", what)
    out = []
    t_next = t_last
    for net, rising in reversed(path):
        v = need(r, f"v({net})", what)
        e = spicelib.edges(t, v, vdd / 2, rising)
        e = e[e <= t_next]
        if not len(e) or (out and t_next - e[-1] > 0.6e-9):
            die(f"{what}: no {'rising' if rising else 'falling'} edge of {net} within 0.6 ns before the next node's")
        te = e[-1]
        dv = np.gradient(v, t)
        out.append((net, rising, te, abs(float(np.interp(te, t, dv)))))
        t_next = te
    return list(reversed(out))


def node_devices(flat, net):
    return [d for d in flat if d[3][0] == net or d[3][2] == net]


def run_edges(env, tag, r, flat, edges, supplies):
    """Charge-method jitter of each switching node in edges [(net, rising, t, slope)]: the node's devices
    alone at the edge's terminal voltages (.op and .noise). Returns [(net, sigma_t_s)]."""
    t = need(r, "time", tag)
    vdd = env["vdd"]
    body, control, plan = [], [], []

    def volt(n, te):
        if n == "0":
            return 0.0
        if n in supplies:
            return supplies[n]
        return float(np.interp(te, t, need(r, f"v({n})", tag)))
    for i, (net, rising, te, slope) in enumerate(edges):
        devs = node_devices(flat, net)
        if not devs:
            die(f"{tag}: no device drives {net}")
        terms = []
        for j, (path, model, params, nets) in enumerate(devs):
            vs = [volt(n, te) for n in nets]
            names = [f"n{i}_{j}_{x}" for x in "dgsb"]
            for x, v in zip(names, vs):
                body.append(f"V{x} {x}s 0 dc {v:.6f}")
            # the node-side terminal is sensed: current into the device there
            side = 0 if nets[0] == net else 2
            dnode = [f"{x}s" for x in names]
            dnode[side] = f"{names[side]}"
            body.append(f"Vse{i}_{j} {names[side]}s {names[side]} 0")
            body.append(f"X{i}_{j} {' '.join(dnode)} {model} {params}")
            terms.append(f"i(Vse{i}_{j})")
        # current into the node from the devices = - sum of currents into their node-side terminals
        body.append(f"Bn{i} o{i} 0 v = -({' + '.join(terms)})")
        control.append(f"print v(o{i})")
        control.append(f"noise v(o{i}) vin dec 10 3e3 1e8\nsetplot noise1\nwrite noise_{tag}_lf{i}.raw all\n"
                       f"destroy all")
        control.append(f"noise v(o{i}) vin lin 1 {F_HI:.3e} {F_HI:.3e}\nsetplot noise1\n"
                       f"write noise_{tag}_hf{i}.raw all\ndestroy all")
        plan.append((net, rising, te, slope, len(devs)))
    deck = f"""* noise bench: {tag}: each switching node's devices at the edge's bias point
.include {env['header']}
.include {env['netlist']}
Vin nin 0 dc 0 ac 1
Rin nin 0 1k
{chr(10).join(body)}
.control
set num_threads=1
set filetype=binary
op
{chr(10).join(c for c in control if c.startswith('print'))}
{chr(10).join(c for c in control if not c.startswith('print'))}
.endc
.end
"""
    text = run(env, f"{tag}_dev", deck)
    res = []
    f_b = np.array(mnoise.BAND_HZ)
    for i, (net, rising, te, slope, ndev) in enumerate(plan):
        m = re.search(rf"^v\(o{i}\)\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not m:
            die(f"{tag}: the current into {net} was not printed")
        i_n = abs(float(m.group(1)))
        if i_n <= 0:
            die(f"{tag}: no current into {net} at its edge")
        lf = raw(env, f"noise_{tag}_lf{i}.raw")
        hf = raw(env, f"noise_{tag}_hf{i}.raw")
        s_w = float(need(hf, "onoise_spectrum", tag)[0] ** 2)
        f = need(lf, "frequency", tag)
        s = need(lf, "onoise_spectrum", tag) ** 2
        grid = mnoise.log_grid(*f_b, points_per_decade=20)
        ex = np.maximum(on_grid(f, s, grid) - s_w, 0.0)
        t_d = (vdd / 2) / slope
        var_w = s_w * t_d / 2 / i_n ** 2 * (f_ref_half() - f_b[0]) / f_ref_half()
        var_f = float(np.trapezoid(ex, grid)) * (t_d / i_n) ** 2
        sig = math.sqrt(var_w + var_f)
        log(f"{tag}: {net} {'rises' if rising else 'falls'} at {te * 1e9:.4f} ns, slope {slope * 1e-9:.2f} V/ns, "
            f"{ndev} devices, {i_n * 1e6:.1f} uA, white {math.sqrt(s_w):.2e} A/rtHz: {sig * 1e15:.1f} fs "
            f"(low-frequency part {math.sqrt(var_f) * 1e15:.1f} fs)")
        res.append((net, sig))
    return res


def f_ref_half():
    return 50e6


def run_linear(env, tag, dut, out_node, in_node, src, slope_in):
    """A self-biased linear stage: .noise at its operating point, its output noise from 10 kHz to
    10 GHz over (gain x the input's slope); the gain |v(out)/v(in)| at 100 MHz from .ac."""
    deck = f"""* noise bench: {tag}: a self-biased stage at its operating point
.include {env['header']}
.include {env['netlist']}
{dut}
.control
set num_threads=1
set filetype=binary
op
noise v({out_node}) {src} dec 20 1e4 1e10
setplot noise1
write noise_{tag}_nz.raw all
ac lin 1 1e8 1e8
let g = vm({out_node}) / vm({in_node})
print g
.endc
.end
"""
    text = run(env, tag, deck)
    m = re.search(r"^g\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not m:
        die(f"{tag}: gain not printed")
    gain = float(m.group(1))
    r = raw(env, f"noise_{tag}_nz.raw")
    f = need(r, "frequency", tag)
    s = need(r, "onoise_spectrum", tag) ** 2
    vrms = math.sqrt(float(np.trapezoid(s, f)))
    sig = vrms / (gain * slope_in)
    log(f"{tag}: {out_node} noise {vrms * 1e3:.3f} mV rms (10 kHz-10 GHz), gain {gain:.2f}, input slope "
        f"{slope_in * 1e-9:.3f} V/ns: {sig * 1e15:.1f} fs")
    return sig


def chain_run(env, cells, f0, amp):
    """dco_buf, two div2_tspc and div8 from the tank's sine (f0, amplitude, the tank's mean level)."""
    vdd = env["vdd"]
    period = 1.0 / f0
    dt = math.floor(period / 100 / 1e-14) * 1e-14
    t_rel = 3e-9
    t_stop = t_rel + 3 * 32 * period + 1e-9
    deck = f"""* noise bench: the divider chain from the tank's sine
.include {env['header']}
.include {env['netlist']}
Vdd vdd 0 dc {{vdd}}
Vsp sp 0 sin({VCM_TANK[0]:.4f} {amp:.4f} {f0:.6e})
Vsn sn 0 sin({VCM_TANK[0]:.4f} {-amp:.4f} {f0:.6e})
Vrst rst 0 pwl(0 {{vdd}} {t_rel:.4e} {{vdd}} {t_rel + 50e-12:.4e} 0)
Xbuf sp sn ck vdd 0 dco_buf
Xd2a ck c16 c16b vdd 0 div2_tspc
Xd2b c16 c8 c8b vdd 0 div2_tspc
Xd8 c8 rst dp dn s0 s1 s2 s3 c200 vdd 0 div8
* the detector's front inverters on div_p and div_n (cells/bbpd.spice: 3/0.29 and 6/0.29) with their outputs
* on the latch's input-device gates (2/0.15), as the divider-chain bench loads them (about 17 fF each)
XLpn lp dp 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.29 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLpp lp dp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.29 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLpg 0 lp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLnn ln dn 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.29 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLnp ln dn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.29 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLng 0 ln 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.option method=trap klu
.control
set num_threads=1
set filetype=binary
save all
tran {dt:.4e} {t_stop:.6e} 0 {dt:.4e}
write noise_chain.raw all
.endc
.end
"""
    run(env, "chain", deck)
    r = raw(env, "noise_chain.raw")
    flat = []
    flatten(cells, "xbuf", "dco_buf", ["sp", "sn", "ck", "vdd", "0"], flat)
    flatten(cells, "xd2a", "div2_tspc", ["ck", "c16", "c16b", "vdd", "0"], flat)
    flatten(cells, "xd2b", "div2_tspc", ["c16", "c8", "c8b", "vdd", "0"], flat)
    flatten(cells, "xd8", "div8", ["c8", "rst", "dp", "dn", "s0", "s1", "s2", "s3", "c200", "vdd", "0"], flat)
    path = [("xbuf.gp", True), ("ck", True),
            ("xd2a.b", False), ("xd2a.o3", True), ("c16b", False), ("c16", True),
            ("xd2b.b", False), ("xd2b.o3", True), ("c8b", False), ("c8", True),
            ("xd8.cn", False), ("xd8.cp", True), ("xd8.sn3", True), ("s3", False), ("xd8.ta", False), ("dp", True)]
    t = need(r, "time", "chain")
    e = spicelib.edges(t, need(r, "v(dp)", "chain"), vdd / 2, True)
    if len(e) < 2:
        die("chain: div_p has fewer than two rising edges: the chain does not divide")
    edges = trace_path(r, path, vdd, e[-1], "chain")
    gp = edges[0]
    edges = edges[1:]
    sup = {"vdd": vdd}
    res = run_edges(env, "chain", r, flat, edges, sup)
    buf_lin = run_linear(env, "buf_lin", f"""Vdd vdd 0 dc {{vdd}}
Vsp sp 0 dc {VCM_TANK[0]:.4f} ac 1
Vsn sn 0 dc {VCM_TANK[0]:.4f}
Xbuf sp sn ck vdd 0 dco_buf""", "xbuf.op", "xbuf.gp", "Vsp", gp[3])
    groups = {"dco_buf": ["ck"], "div2_tspc": ["xd2a.", "c16", "c16b", "xd2b.", "c8", "c8b"], "div8": ["xd8.", "s3", "dp"]}
    out = {"dco_buf": buf_lin ** 2, "div2_tspc": 0.0, "div8": 0.0}
    for net, sig in res:
        for g, keys in groups.items():
            if any(net == k or (k.endswith(".") and net.startswith(k)) for k in keys):
                out[g] += sig ** 2
                break
        else:
            die(f"chain: node {net} belongs to no block")
    slope_dp = edges[-1][3]
    return {k: math.sqrt(v) for k, v in out.items()}, slope_dp


VCM_TANK = [0.43]


def rx_run(env, cells):
    vdd = env["vdd"]
    t_end = 400e-9
    deck = f"""* noise bench: ref_rx on the specified reference
.include {env['header']}
.include {env['netlist']}
Vdd vdd 0 dc {{vdd}}
Vs src 0 sin(0 0.4 1e8)
Rs src pin 50
Cpin pin 0 2p
Xrx pin ck vdd 0 ref_rx
Cl ck 0 20f
.option method=trap klu
.control
set num_threads=1
set filetype=binary
save all
tran 5p {t_end:.4e} 0 5p
write noise_rx.raw all
.endc
.end
"""
    run(env, "rx", deck)
    r = raw(env, "noise_rx.raw")
    flat = flatten(cells, "xrx", "ref_rx", ["pin", "ck", "vdd", "0"], [])
    t = need(r, "time", "rx")
    e = spicelib.edges(t, need(r, "v(ck)", "rx"), vdd / 2, True)
    e = e[e > 300e-9]
    if len(e) < 5:
        die("rx: ck has too few rising edges after 300 ns")
    path = [("xrx.a", False), ("xrx.o1", True), ("xrx.o2", False), ("ck", True)]
    # node a is the slicer's input: its edge at the replica (trip) level, not mid-rail
    va = need(r, "v(xrx.a)", "rx")
    vm = float(np.mean(need(r, "v(xrx.vm)", "rx")[t > 300e-9]))
    ea = spicelib.edges(t, va, vm, False)
    ea = ea[(ea > 300e-9) & (ea < e[-1])]
    if not len(ea):
        die("rx: no falling edge of node a before ck's last rising edge")
    slope_a = abs(float(np.interp(ea[-1], t, np.gradient(va, t))))
    edges = trace_path(r, path[2:], vdd, e[-1], "rx")
    res = run_edges(env, "rx", r, flat, edges, {"vdd": vdd})
    lin = run_linear(env, "rx_lin", f"""Vdd vdd 0 dc {{vdd}}
Vs src 0 dc 0 ac 1
Rs src pin 50
Cpin pin 0 2p
Xrx pin ck vdd 0 ref_rx
Cl ck 0 20f""", "xrx.o1", "xrx.a", "Vs", slope_a)
    return math.sqrt(lin ** 2 + sum(s ** 2 for _, s in res))


def bbpd_run(env, cells, slope_dp):
    """The detector with ck rising at 2 ns and div_p rising (div_n falling) at the same instant, both
    with div_p's measured slope, by the charge method at the front inverters' outputs (ia, ib) and at
    the StrongARM's integration nodes (x1, x2, their first fall after the clock edge). Near a balanced
    decision the front inverters' edges race through the latch: the integration nodes' time error is
    taken one for one as the decision's (a first estimate)."""
    vdd = env["vdd"]
    t_e = 2e-9
    tr = vdd / slope_dp
    deck = f"""* noise bench: the detector at a balanced decision
.include {env['header']}
.include {env['netlist']}
Vdd vdd 0 dc {{vdd}}
Vck ck 0 pwl(0 0 {t_e - 10e-12:.6e} 0 {t_e + 10e-12:.6e} {{vdd}})
Vp inp 0 pwl(0 0 {t_e - tr / 2:.6e} 0 {t_e + tr / 2:.6e} {{vdd}})
Vn inn 0 pwl(0 {{vdd}} {t_e - tr / 2:.6e} {{vdd}} {t_e + tr / 2:.6e} 0)
Xpd ck inp inn bb vdd 0 bbpd
.option method=trap klu
.control
set num_threads=1
set filetype=binary
save all
tran 1p 3n 0 1p
write noise_bbpd.raw all
.endc
.end
"""
    run(env, "bbpd", deck)
    r = raw(env, "noise_bbpd.raw")
    flat = flatten(cells, "xpd", "bbpd", ["ck", "inp", "inn", "bb", "vdd", "0"], [])
    t = need(r, "time", "bbpd")
    edges = []
    for net, rising in (("xpd.ia", False), ("xpd.ib", True), ("xpd.x1", False), ("xpd.x2", False)):
        v = need(r, f"v({net})", "bbpd")
        e = spicelib.edges(t, v, vdd / 2, rising)
        e = e[(e > t_e - 0.5e-9) & (e < t_e + 0.5e-9)]
        if not len(e):
            die(f"bbpd: {net} does not switch about the decision")
        edges.append((net, rising, e[0], abs(float(np.interp(e[0], t, np.gradient(v, t))))))
    res = run_edges(env, "bbpd", r, flat, edges, {"vdd": vdd})
    return math.sqrt(sum(s ** 2 for _, s in res))

# ---------------------------------------------------------------- main
def main():
    t_all = time.time()
    env = spicelib.signoff_env(BENCH)
    text = open(env["netlist"]).read()
    cells = parse_cells(text)
    dcells = spicelib.parse_subckts(text)
    for c in ("coil_pi", "dco", "dco_buf", "cml_buf", "bias", "ref_rx", "div2_tspc", "div8", "bbpd"):
        if c not in cells:
            die(f"the netlist has no subckt {c}")
    f_est, amp = run_pre(env)
    isf = run_isf(env, f_est, amp)
    f0 = isf["f0"]
    g_rms, g_odd, g_even, g_dc = fourier_parts(isf["fit"])
    q = isf["qmax"]
    log(f"isf: f0 {f0 / 1e9:.5f} GHz, q_max {q * 1e15:.1f} fC, Gamma_rms {g_rms * q:.4f}, Gamma_dc {g_dc * q:.4f}, "
        f"odd {g_odd * q:.4f}, even {g_even * q:.4f}; fit residual {isf['fit']['resid_rms'] * q:.4f}")
    grid = lf_grid()
    ls = {}
    ls.update(run_pair(env, dcells, isf))
    ls.update(run_tank(env, isf, dcells))
    lf, i_dac = run_lf(env, isf, dcells)
    ls.update(lf)
    sources = {
        "pair": ls["pair"],
        "coil": ls["coil"],
        "coarse": ls["coarse"],
        "fine": db_sum(ls["fine_white"], ls["fine_level"]),
        "loads": ls["loads"],
        "dac": ls["dac"],
        "bias": db_sum(ls["bias_white"], ls["bias_tail"], ls["bias_vbf"]),
    }
    l_dco = db_sum(*sources.values())
    l_tail = db_sum(ls["dac"], ls["bias_tail"])
    p_dco = env["vdd"] * abs(isf["avg"]["ivdd"])
    l1m = float(np.interp(6.0, np.log10(grid), l_dco))
    fom = mnoise.fom_db(l1m, 1e6, f0, p_dco)
    fig = {}
    for name, l in sources.items():
        fig[f"j_{name}_fs"] = mnoise.jitter_rms_s(grid, l, f0) * 1e15
    fig["j_dco_fs"] = mnoise.jitter_rms_s(grid, l_dco, f0) * 1e15
    fig["j_tail_fs"] = mnoise.jitter_rms_s(grid, l_tail, f0) * 1e15
    for fc in FC_LOOP:
        fig[f"j_tail_loop{fc / 1e6:.0f}mhz_fs"] = shaped_jitter(grid, l_tail, f0, fc) * 1e15
        fig[f"j_dco_loop{fc / 1e6:.0f}mhz_fs"] = shaped_jitter(grid, l_dco, f0, fc) * 1e15
    fig["dco_l1m_dbc"] = l1m
    fig["dco_fom_db"] = fom
    fig["dco_f0_ghz"] = f0 / 1e9
    fig["dco_p_mw"] = p_dco * 1e3
    fig["isf_gamma_rms"] = g_rms * q
    fig["isf_gamma_dc"] = g_dc * q
    fig["kdco_tail_fast_khz_per_ua"] = isf["k_i"]["fast"] * 1e-9
    fig["kdco_tail_settled_khz_per_ua"] = isf["k_i"]["slow"] * 1e-9
    fig["kdco_vbf_settled_khz_per_mv"] = isf["k_v"]["slow"] * 1e-6
    VCM_TANK[0] = isf["avg"]["vtp"]
    jit, slope_dp = chain_run(env, cells, f0, isf["amp"])
    jit["ref_rx"] = rx_run(env, cells)
    jit["bbpd"] = bbpd_run(env, cells, slope_dp)
    for k in ("ref_rx", "dco_buf", "div2_tspc", "div8", "bbpd"):
        fig[f"j_{k}_fs"] = jit[k] * 1e15
    # a white sampled time error of rms sigma an edge: one-sided S_x = 2 sigma^2 / f_ref from 0 to f_ref/2,
    # so a flat L = S_x (2 pi f_c)^2 / 2 at a carrier f_c (the reference, or the DCO's f0 in the loop)
    f_ref = 2 * f_ref_half()
    result_inloop = {k: {"rms_s": v, "kind": "white phase noise at the reference's rate, rms an edge",
                         "l_flat_dbc_hz_at_ref": 10 * math.log10(v ** 2 / f_ref * (2 * math.pi * f_ref) ** 2),
                         "l_flat_dbc_hz_at_f0": 10 * math.log10(v ** 2 / f_ref * (2 * math.pi * f0) ** 2)}
                     for k, v in jit.items()}
    for k, v in list(sources.items()) + [(k, ls[k]) for k in ("fine_white", "fine_level", "bias_white",
                                                              "bias_tail", "bias_vbf")]:
        log(f"L {k}: " + ", ".join(f"{float(np.interp(x, np.log10(grid), v)):.1f}" for x in (4, 5, 6, 7)) +
            " dBc/Hz at 10k, 100k, 1M, 10M")
    result = {
        "corner": env["corner"], "f0_hz": f0, "band": BAND, "fine": FINE, "ib_code": IB_CODE,
        "p_dco_w": p_dco, "i_dac_a": abs(i_dac),
        "dco_sources": {k: {"offset_hz": grid.tolist(), "l_dbc_hz": np.asarray(v).tolist()}
                        for k, v in list(sources.items()) + [("dco_total", l_dco), ("tail", l_tail)]},
        "dco_source_parts": {k: {"offset_hz": grid.tolist(), "l_dbc_hz": np.asarray(ls[k]).tolist()}
                             for k in ("fine_white", "fine_level", "bias_white", "bias_tail", "bias_vbf")},
        "isf": {"phase_rad": isf["phase"].tolist(), "gamma": (isf["g"] * q).tolist(), "q_max_c": q,
                "dq_c": isf["dq"], "fourier": (isf["fit"]["coef"] * q).tolist(), "gamma_rms": g_rms * q,
                "gamma_dc": g_dc * q, "gamma_odd_rms": g_odd * q, "gamma_even_rms": g_even * q},
        "k_tail_hz_per_a": isf["k_i"], "k_vbf_hz_per_v": isf["k_v"],
        "in_loop_sources": result_inloop,
    }
    with open(os.path.join(env["dir"], "noise_sources.json"), "w") as f:
        json.dump(result, f, indent=1)
    for k, v in fig.items():
        print(f"{k} = {v:.4g}")
    log(f"done in {time.time() - t_all:.0f} s (corner {env['corner']})")


if __name__ == "__main__":
    main()
