#!/usr/bin/env python3
"""transfer: the TAC trim search and the transfer figures on transistors.

A command bench run by signoff at each corner (and mismatch sample). It
works in $SIGNOFF_DIR, includes $SIGNOFF_HEADER (models, corner) and
$SIGNOFF_NETLIST (the blocks), and runs three kinds of ngspice deck:

  1. tac:   bias, tac, buffer and line A as its load; four arm cycles
            (codes 0 and 31, intervals 5 and 45 ns); vb after the hold
            settles. vb is affine in the code and the interval.
  2. lines: bias, both lines, combiner and the sampler's input as load;
            line A's control steps 0.2-0.8 V; at each step one rising and
            one falling edge give tau(vctrl) = t(cka) - t(ckb) and line A's
            delay (D(0.7 V)/D(vref) is the curvature ratio).
  3. chain: the whole analog macro (cells/daprsa.spice), CK_IN running;
            arm cycles: the chosen code and its neighbour at 50 ns, the
            chosen code at 2 ns: tau/T from cktau's duty over whole periods.

Runs 1 and 2 go side by side; the search (benches/trimsearch.py) predicts
tau/T(50 ns) for all 32 codes and picks one; run 3 verifies it, and at most
two more chain runs follow if the verification moves the choice.

Prints taut_2ns, taut_50ns, tau0_t, trim_code, curv_ratio and more, as
`name = number`. Exits non-zero when any simulation or measurement fails.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
ROOT = os.path.dirname(HERE)

from trimsearch import (TARGET, LineCurve, TacFit, Verified, decide,  # noqa: E402
                        neighbour, next_codes, predictor, sar_search)
from waveform import MeasureError, crossings, duty_whole_periods, read_wrdata  # noqa: E402

T_CK = 10e-9          # CK_IN period
VREF = 0.2
TAC_CODES = (0, 31)
TAC_DTS = (5.0, 45.0)
STEP_V = [0.2, 0.3, 0.45, 0.6, 0.7, 0.8]   # line A's control steps, V
CHAIN_CYCLE = 430e-9  # arm, START, STOP <= 50 ns, 300 ns hold, 4 periods read
RELTOL = 3e-3         # 1.4x faster than 1e-3 on the whole macro
MAX_ROUNDS = 4        # whole-chain runs at most
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def env(name):
    v = os.environ.get(name)
    if not v:
        raise SystemExit(f"transfer: {name} is not set (run under signoff)")
    return v


# ---------------------------------------------------------------- decks ---

def common(vdd):
    """Supplies, bias current, reference: the bench side of every deck."""
    return f"""vdd vdda 0 {vdd}
* drivers and loads take their own supply, so vdda carries the blocks alone
vdd_d vccd 0 {vdd}
* 10 uA into the bias diode from its own supply
vdd_i vddi 0 {vdd}
iref vddi iref 10u
* vref through 1 kOhm
vref_s vref_s 0 {VREF}
rref vref_s vref 1k
"""


def driver(name, events, vdd, cell="sky130_fd_sc_hd__inv_2"):
    """A digital input: a PWL with 100 ps edges into a kit inverter.

    events: [(time_s, level 0/1)] for the inverter's OUTPUT `name`."""
    pts = ["0", str(vdd * (1 - events[0][1]))] if events[0][0] > 0 else []
    prev = None
    for t, lvl in events:
        src = vdd * (1 - lvl)
        if prev is not None:
            pts += [f"{t:.4e}", f"{prev:.4g}"]
            pts += [f"{t + 100e-12:.4e}", f"{src:.4g}"]
        else:
            pts += [f"{t:.4e}", f"{src:.4g}"]
        prev = src
    return (f"v{name}_s {name}_s 0 pwl({' '.join(pts)})\n"
            f"xd{name} {name}_s 0 0 vccd vccd {name} {cell}\n")


def clock(name, vdd, start=0.0):
    """100 MHz CK_IN: 100 ps edges into a kit inverter."""
    return (f"v{name}_s {name}_s 0 pulse({vdd} 0 {start:.4e} 100p 100p "
            f"{T_CK / 2 - 100e-12:.4e} {T_CK:.4e})\n"
            f"xd{name} {name}_s 0 0 vccd vccd {name} sky130_fd_sc_hd__inv_2\n")


def arm_cycles(cycles, cyc, vdd):
    """arm/start/stop/trim drivers for successive conversions.

    cycles: [(code, dt_ns)]. Returns (netlist text, [(t_stop, t0)])."""
    arm, start, stop = [(0.0, 0)], [(0.0, 0)], [(0.0, 0)]
    bits = [[(0.0, (cycles[0][0] >> b) & 1)] for b in range(5)]
    marks = []
    for k, (code, dt) in enumerate(cycles):
        t0 = k * cyc
        for b in range(5):
            bits[b].append((t0 + 5e-9, (code >> b) & 1))
        arm += [(t0 + 8e-9, 1), (t0 + 28e-9, 0)]
        ts = t0 + 40e-9
        tp = ts + dt * 1e-9
        start += [(ts, 1), (ts + 10e-9, 0)]
        stop += [(tp, 1), (tp + 10e-9, 0)]
        marks.append((tp, t0))
    text = driver("arm", arm, vdd) + driver("start", start, vdd) + driver("stop", stop, vdd)
    for b in range(5):
        text += driver(f"trim{b}", bits[b], vdd)
    return text, marks


def deck_tac(header, netlist, vdd):
    cyc = 500e-9
    cycles = [(c, d) for c in TAC_CODES for d in TAC_DTS]
    stim, marks = arm_cycles(cycles, cyc, vdd)
    meas = ""
    for k, (tp, _) in enumerate(marks):
        meas += (f"meas tran vb{k} avg v(vb) from={tp + 300e-9:.4e} to={tp + 320e-9:.4e}\n"
                 f"echo \"@vb{k} = $&vb{k}\"\n")
    return f"""transfer: tac and buffer block run
.include {header}
.include {netlist}
{common(vdd)}
{stim}
* line A's input held still: its V-to-I input is the buffer's load
vck_s ck_s 0 {vdd}
xdck ck_s 0 0 vccd vccd ck_in sky130_fd_sc_hd__inv_2
xbias iref vbn vbp vbpc vdda 0 bias
xtac start stop arm trim0 trim1 trim2 trim3 trim4 vref vb vbp vbpc vtac vdda 0 tac
xbuf vtac vb vbn vdda 0 buffer
xla ck_in cka vb vref vbn vdda 0 vcdl
.option reltol={RELTOL}
.tran 1n {len(cycles) * cyc:.4e}
.control
set num_threads=1
save v(vb) v(vtac)
run
{meas}.endc
.end
"""


def deck_lines(header, netlist, vdd):
    """Line A's control steps through STEP_V; at each step, after the
    V-to-I settles, one rising and one falling clock edge run down both
    lines. tau = t(cka edge) - t(ckb edge) is what the combiner turns into
    cktau's high time, read here without the modulo-T of a running clock;
    the whole-chain runs then read it through the combiner at 100 MHz."""
    step = 240e-9     # 90 ns to settle, edges at +90 and +150 ns
    ck, vpts = [(0.0, 0)], []
    for i, v in enumerate(STEP_V):
        t0 = i * step
        vpts += [f"{t0 + 0.1e-9:.4e} {v}", f"{t0 + step:.4e} {v}"]
        ck += [(t0 + 90e-9, 1), (t0 + 150e-9, 0)]
    vpts[0] = f"0 {STEP_V[0]}"
    tstop = len(STEP_V) * step
    return f"""transfer: line pair and combiner, stepped control, single edges
.include {header}
.include {netlist}
{common(vdd)}
* two equal kit drivers from one source, one a line
{driver("ck_a", ck, vdd)}xdck_b ck_a_s 0 0 vccd vccd ck_b sky130_fd_sc_hd__inv_2
* line A's control: a stepped source through 1 kOhm
vctl_s vctl_s 0 pwl({' '.join(vpts)})
rctl vctl_s vctl 1k
xbias iref vbn vbp vbpc vdda 0 bias
xla ck_a cka vctl vref vbn vdda 0 vcdl
xlb ck_b ckb vref vref vbn vdda 0 vcdl
xcomb cka ckb cktau vdda 0 combiner
* the sampler's input as load
xsmp 0 cktau 0 0 vccd vccd q sky130_fd_sc_hd__dfxtp_1
* the largest step is 0.1 ns, so an edge is placed to a few ps
.tran 0.1n {tstop:.4e}
.control
set num_threads=1
save v(ck_a) v(cka) v(ckb)
run
wrdata lines_wave.txt v(ck_a) v(cka) v(ckb)
.endc
.end
""", step


def deck_chain(header, netlist, vdd, cycles):
    """The whole analog chain with CK_IN running throughout, as in use."""
    cyc = CHAIN_CYCLE
    stim, marks = arm_cycles(cycles, cyc, vdd)
    return f"""transfer: whole analog chain, verification
.include {header}
.include {netlist}
.include {ROOT}/cells/daprsa.spice
.option reltol={RELTOL}
{common(vdd)}
{stim}
* CK_IN: one source into two equal kit inverters, one a line
{clock("ck", vdd)}xdck_b ck_s 0 0 vccd vccd ck_b sky130_fd_sc_hd__inv_2
* oscillator off in this bench
ven en 0 0
vc0 c0 0 0
xdut start stop arm trim0 trim1 trim2 trim3 trim4 ck ck_b en c0 c0 c0 c0
+ iref vref cktau ckdco vtac vb vdda 0 daprsa
xsmp 0 cktau 0 0 vccd vccd q sky130_fd_sc_hd__dfxtp_1
.tran 0.1n {len(cycles) * cyc:.4e}
.control
set num_threads=1
save v(cktau) v(vb)
run
wrdata chain_wave.txt v(cktau)
.endc
.end
""", marks


# ---------------------------------------------------------------- runs ----

def run(deck, workdir, name):
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    path = os.path.join(workdir, f"{name}.sp")
    with open(path, "w") as f:
        f.write(deck)
    p = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    with open(os.path.join(workdir, f"{name}.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    bad = re.search(r"^\s*(Error|error):.*$", p.stdout + p.stderr, re.M)
    if p.returncode != 0 or bad or "simulation(s) aborted" in p.stdout:
        raise SystemExit(f"transfer: ngspice failed in {name} (see {workdir}/{name}.log): "
                         f"{bad.group(0) if bad else p.returncode}")
    vals = {}
    for m in re.finditer(r"^@(\w+) = (\S+)$", p.stdout, re.M):
        try:
            vals[m.group(1)] = float(m.group(2))
        except ValueError:
            raise SystemExit(f"transfer: {name}: unparsed figure {m.group(0)!r}")
    return vals


def single_edges(t, ck_in, cka, ckb, thr, t_from, t_to):
    """One rising and one falling input edge in [t_from, t_to]: line A's
    delay and tau = t(cka) - t(ckb), each the mean of the two edges. The
    lines pass both edges in order, so the k-th output edge after the first
    input edge answers the k-th input edge."""
    ins = sorted(list(crossings(t, ck_in, thr, True)) + list(crossings(t, ck_in, thr, False)))
    ins = [x for x in ins if t_from <= x <= t_to]
    if len(ins) != 2:
        raise MeasureError(f"{len(ins)} input edges in [{t_from:.3g}, {t_to:.3g}], expected 2")

    def answers(v):
        outs = sorted(list(crossings(t, v, thr, True)) + list(crossings(t, v, thr, False)))
        outs = [x for x in outs if ins[0] < x <= t_to]
        if len(outs) != 2:
            raise MeasureError(f"{len(outs)} line edges answer 2 input edges")
        return outs

    ta, tb = answers(cka), answers(ckb)
    return {"tau": (ta[0] - tb[0] + ta[1] - tb[1]) / 2,
            "d_a": (ta[0] - ins[0] + ta[1] - ins[1]) / 2}


def duty_in(t, v, vdd, t_from, t_to):
    """tau/T over whole periods, or None with the missing-edge count."""
    try:
        d, n, miss = duty_whole_periods(t, v, vdd / 2, t_from, t_to, period=T_CK)
        return d, miss
    except MeasureError:
        return None, 99


def main():
    if os.environ.get("SIGNOFF_SEED"):
        # one mismatch sample is a whole search and chain run (about half an
        # hour of CPU); ten of them don't fit CI's budget yet
        raise SystemExit(f"transfer: mismatch sample {os.environ['SIGNOFF_SEED']} not run: "
                         "the mismatch runs are not built yet (signoff/pending)")
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    work = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))

    # 1 and 2: block runs, side by side
    lines_deck, step = deck_lines(header, netlist, vdd)
    with ThreadPoolExecutor(2) as ex:
        f_tac = ex.submit(run, deck_tac(header, netlist, vdd), os.path.join(work, "tac"), "tac")
        f_lin = ex.submit(run, lines_deck, os.path.join(work, "lines"), "lines")
        tac_vals, _ = f_tac.result(), f_lin.result()

    keys = [(c, d) for c in TAC_CODES for d in TAC_DTS]
    try:
        vb = {key: tac_vals[f"vb{k}"] for k, key in enumerate(keys)}
    except KeyError as exc:
        raise SystemExit(f"transfer: tac run gave no {exc}")
    tac = TacFit(TAC_CODES[0], TAC_CODES[1], TAC_DTS[0], TAC_DTS[1], vb)

    t, (ck_a, cka, ckb) = read_wrdata(os.path.join(work, "lines", "lines_wave.txt"), 3)
    taus, d_a = [], []
    for i, _v in enumerate(STEP_V):
        t0 = i * step
        e = single_edges(t, ck_a, cka, ckb, vdd / 2, t0 + 80e-9, t0 + step)
        taus.append(e["tau"] / T_CK)
        d_a.append(e["d_a"])
    line = LineCurve.from_taus(STEP_V, taus)
    d_ref, d_07 = d_a[STEP_V.index(0.2)], d_a[STEP_V.index(0.7)]

    pred = predictor(tac, line, 50.0)
    code = sar_search(pred)
    nb = neighbour(code, pred)

    # 3: whole chain: the chosen code and its neighbour at 50 ns, the chosen
    # code at 2 ns. The chain reads tau/T through the combiner with the clock
    # running, a little above the single-edge prediction: the next round
    # searches the prediction corrected by that offset, until the codes it
    # names have been run; the last round adds the 2 ns reading if needed.
    runs, twos, rounds = [], {}, 0
    todo = [(code, 50.0), (nb, 50.0), (code, 2.0)]
    best = None
    while todo and rounds < MAX_ROUNDS:
        deck, marks = deck_chain(header, netlist, vdd, todo)
        name = f"chain{rounds}"
        run(deck, os.path.join(work, name), name)
        tw, (ck_tau,) = read_wrdata(os.path.join(work, name, "chain_wave.txt"), 1)
        for (c, dt), (tp, t0) in zip(todo, marks):
            # after the 300 ns hold settles, up to the next cycle's arm
            d, miss = duty_in(tw, ck_tau, vdd, tp + 295e-9, t0 + CHAIN_CYCLE)
            if dt == 50.0:
                runs.append(Verified(c, d, miss))
            else:
                twos[c] = d
        rounds += 1
        more = next_codes(runs, pred)
        todo = [(c, 50.0) for c in more]
        if more and more[0] not in twos:
            todo.append((more[0], 2.0))
        if not todo:
            best, _ = decide(runs)
            if best is not None and best not in twos:
                todo = [(best, 2.0)]
    best, _ = decide(runs)
    if best is None:
        raise SystemExit("transfer: every verified code wrapped; no trim code")
    final = next(r for r in runs if r.code == best)
    if twos.get(best) is None:
        raise SystemExit(f"transfer: no tau/T reading at 2 ns for code {best} "
                         f"after {rounds} chain runs")

    print(f"trim_code = {best}")
    print(f"taut_50ns = {final.taut50:.4f}")
    print(f"taut_2ns = {twos[best]:.4f}")
    print(f"tau0_t = {line(tac.vb_at(best, 0.0)):.4f}")
    print(f"pred_taut_50ns = {pred(best):.4f}")
    print(f"search_code = {code}")
    print(f"verify_runs = {len(runs)}")
    print(f"chain_rounds = {rounds}")
    print(f"curv_ratio = {d_07 / d_ref:.4f}")
    print(f"d_a_vref_ns = {d_ref * 1e9:.3f}")
    print(f"d_a_700_ns = {d_07 * 1e9:.3f}")
    print(f"k_tac_mv_ns = {tac.gain(best) * 1e3:.3f}")
    for r in sorted(runs, key=lambda r: r.code):
        if r.code != best and r.taut50 is not None:
            print(f"taut_50ns_code{r.code} = {r.taut50:.4f}")
    print(f"target_taut = {TARGET}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as exc:
        raise SystemExit(f"transfer: {exc}")
