import math
import re

import waves
from corner import AIN_VPPD, CONTROL_SETUP, INPUT_CM, KICK, KLU, T_STEP, BenchError, code_bits, deck_head
from ngspice import run_batch

PHASE_STEP_DEG = 30.0        # of the input
FREQ_STEP_HZ = 10e6          # of the input
# the logic holds the preset while the cores pull in and the order latch is read, so the detector has
# settled before the pump reaches vtune; its averaging and gain stage take about 15 ns after the clock
# starts
T_PRESET = 15e-9
# the phase step and the frequency step run in two decks side by side, identical up to the step; each
# step comes after the lock window and is followed by the 25 ns the agreement reads
STEPS = ("phase", "freq")
T_PHASE = 40e-9
T_FREQ = 40e-9
T_STOP = 65e-9
LOCK_WINDOW = (30e-9, 40e-9)
TUNE_WINDOW = (16e-9, 40e-9)
# the logic reads the order latch once the cores have pulled in, and sets swap_q from it before it
# releases the preset
ORDER_WINDOW = (12e-9, 16e-9)
T_ORDER = 14e-9
DECK_PRIORITY = 5
MIN_DETUNING = 2e6


def input_source(f_in, vppd, step):
    """differential sine through 50 ohm a side, with a phase step at T_PHASE or a frequency step at
    T_FREQ"""
    half = vppd / 4
    if step == "phase":
        change = f"{math.radians(PHASE_STEP_DEG):.6f}*(time > {T_PHASE:.3e})"
    elif step == "freq":
        change = f"2*pi*{FREQ_STEP_HZ:.6e}*(time - {T_FREQ:.3e})*(time > {T_FREQ:.3e})"
    elif step == "none":
        change = "0"
    else:
        raise BenchError(f"unknown step '{step}' (known: {', '.join(STEPS)}, none)")
    phase = f"(2*pi*{f_in:.6e}*time + {change})"
    return "\n".join([
        f"bsp sp 0 v = {INPUT_CM} + {half:.6e}*sin{phase}",
        f"bsn sn 0 v = {INPUT_CM} - {half:.6e}*sin{phase}",
        "rsp sp ckin_p 50",
        "rsn sn ckin_n 50",
    ])


def loop_deck(setup, code, mean, preset_v, step, t_stop=T_STOP):
    s = setup.spec
    vdd = s["vdd"]
    lines = [deck_head(setup, f"malquad closed loop, {step} step"), KLU]
    lines.append("vdd vdd 0 {vdd}")
    lines.append(input_source(s["f_in"], AIN_VPPD, step))
    lines.append("ven en 0 {vdd}\nvinj inj_en 0 {vdd}")
    lines.append(f"vpre preset 0 pwl(0 {vdd} {T_PRESET:.3e} {vdd} {T_PRESET + 50e-12:.3e} 0)")
    for bit, level in enumerate(code_bits(code, 4)):
        lines.append(f"vb{bit} b{bit} 0 {level * vdd}")
    for bit, level in enumerate(code_bits(64, 7)):
        lines.append(f"vt{bit} t{bit} 0 {level * vdd}")
    for bit, level in enumerate(code_bits(8, 4)):
        lines.append(f"vdi{bit} di{bit} 0 {level * vdd}\nvdq{bit} dq{bit} 0 {level * vdd}")
    # the logic's order read: the latch's output is held at T_ORDER, and swap_q goes high where it
    # reads core b ahead of core a, so I leads Q from then on
    lines.append(f"vrd order_read 0 pwl(0 0 {T_ORDER - 100e-12:.4e} 0 {T_ORDER:.4e} 1 {T_ORDER + 200e-12:.4e} 1 "
                 f"{T_ORDER + 300e-12:.4e} 0)")
    lines.append("bhold 0 order_held i = v(order_read)*(v(order) - v(order_held))*1e-2")
    lines.append("chold order_held 0 1p\nrhold order_held vdd 1g")
    lines.append(f"bswap swap_q 0 v = {vdd}*0.5*(1 - tanh(20*(v(order_held) - {vdd / 2})))")
    # logic outputs that do not act during the run
    lines.append("vch chop 0 0\nvs0 s0 0 0\nvs1 s1 0 0\nvs2 s2 0 0\nvck cmpclk 0 0")
    lines.append("xdut ckin_p ckin_n en inj_en preset b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 t6 di0 di1 di2 di3 "
                 "dq0 dq1 dq2 dq3 swap_q chop s0 s1 s2 cmpclk i ib q qb div order valid ck_ok cmp vtune "
                 "vdd 0 malquad_top")
    # sampler and wire load on each phase
    for node in ("i", "ib", "q", "qb"):
        lines.append(f"xcl{node} {node} 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5")
    # kicks start the cores a quarter period apart, so b starts behind a as it locks behind it;
    # their phase against the input is left to the injection to pull in
    quarter = 0.25 / (s["f_in"] / 2)
    lines.append(f".ic v(xdut.d_a)={mean:.4f} v(xdut.g_a)={mean:.4f} v(xdut.d_b)={mean:.4f} v(xdut.g_b)={mean:.4f}")
    # the whole deck's operating point has a false root of the xhigh resistor model with vd_rep near
    # -1.4 V (the bias cell and every block it feeds off); gmin stepping reached it at tt with the
    # 1:2.5 pump, and a .nodeset did not move it. Held at the bias cell's own preset, which the tuning
    # trials read, the operating point is the working one (vd_rep 0.900 V 2 ns later at tt)
    lines.append(f".ic v(xdut.vd_rep)={preset_v:.4f} v(vtune)={preset_v:.4f}")
    lines.append(f"ika xdut.d_a 0 pwl(0 0 100p {KICK} 200p 0)")
    lines.append(f"ikb xdut.d_b 0 pwl(0 0 {100e-12 + quarter:.4e} 0 {200e-12 + quarter:.4e} {KICK} "
                 f"{300e-12 + quarter:.4e} 0)")
    lines.append(".save v(ckin_p) v(ckin_n) v(i) v(ib) v(q) v(qb) v(vtune) v(ck_ok) v(order) v(valid) v(swap_q) v(xdut.vs_p) v(xdut.vs_n) "
                 "v(xdut.d_a) v(xdut.g_a) v(xdut.d_b) v(xdut.g_b) i(vdd)")
    lines.append(f".tran {T_STEP} {t_stop:.4e} 0 {T_STEP}")
    lines.append(f".control\n{CONTROL_SETUP}\nrun\nwrite loop_{step}.raw\n.endc\n.end\n")
    return "\n".join(lines)


def input_edges(data):
    t = waves.vector(data, "time")
    return waves.crossings(t, waves.vector(data, "v(ckin_p)") - waves.vector(data, "v(ckin_n)"), 0.0, "rise")


def before_step(ref, f_in):
    """the input's rising edges that the step at T_PHASE cannot reach: a crossing interpolated between
    samples either side of the step carries it into the lock window, and an edge of I past the last
    of these has no reference cycle of its own, so phase_against leaves it out"""
    return ref[ref < T_PHASE - 0.25 / f_in]


def measure_loop(phase_data, freq_data, vdd, f_in):
    """lock, spacing, duty and power in the lock window and the settled lock after the phase step from
    the phase step's deck; the settled lock after the frequency step from its own deck"""
    data = phase_data
    t = waves.vector(data, "time")
    ref = input_edges(data)
    half = vdd / 2
    edges = {name: waves.crossings(t, waves.vector(data, f"v({name})"), half, "rise")
             for name in ("i", "q", "ib", "qb")}
    t0, t1 = LOCK_WINDOW
    figures = {}
    figures["lock_err_deg"] = waves.wander_deg(edges["i"], before_step(ref, f_in), 2, t0, t1)
    spacings = waves.spacings_deg(edges["i"], edges["q"], edges["ib"], edges["qb"], t0, t1)
    for name, value in zip(("i_q", "q_ib", "ib_qb", "qb_i"), spacings):
        figures[f"spacing_{name}_deg"] = value
    figures["quad_err_deg"] = waves.quad_error_deg(spacings)
    for name in ("i", "ib", "q", "qb"):
        figures[f"duty_{name}_pct"] = 100 * waves.duty(t, waves.vector(data, f"v({name})"), half, t0, t1)
    figures["power_mw"] = waves.mean_power_mw(t, waves.vector(data, "i(vdd)"), vdd, t0, t1)
    figures["f_out_ghz"] = waves.frequency(t, waves.vector(data, "v(i)"), half, t0, t1) / 1e9
    # the phase and frequency steps: settled lock after each
    figures["lock_after_phase_deg"] = waves.wander_deg(edges["i"], ref, 2, T_STOP - 10e-9, T_STOP)
    t = waves.vector(freq_data, "time")
    edges_i = waves.crossings(t, waves.vector(freq_data, "v(i)"), half, "rise")
    figures["lock_after_freq_deg"] = waves.wander_deg(edges_i, input_edges(freq_data), 2, T_STOP - 10e-9, T_STOP)
    return figures


def read_order(data, vdd, t0, t1):
    """True where the order latch holds 'core a leads core b' through the window, False where it holds
    the other state; a latch that is not valid or changes in the window fails"""
    t = waves.vector(data, "time")
    mask = (t >= t0) & (t <= t1)
    if mask.sum() < 2:
        raise BenchError(f"no samples of the order latch between {t0:.3g} and {t1:.3g} s")
    valid = waves.vector(data, "v(valid)")[mask]
    order = waves.vector(data, "v(order)")[mask]
    if valid.min() < 0.8 * vdd:
        raise BenchError(f"the order latch is not valid between {t0:.3g} and {t1:.3g} s")
    if order.min() > 0.8 * vdd:
        return True
    if order.max() < 0.2 * vdd:
        return False
    raise BenchError(f"the order latch changes between {t0:.3g} and {t1:.3g} s")


def tune_direction(t, vtune, kv, detuning):
    """1 where vtune moves toward zero detuning from the preset detuning, -1 where it moves away;
    the move is taken between the preset's release and the phase step"""
    if abs(detuning) < MIN_DETUNING:
        raise BenchError(f"a preset detuning of {detuning / 1e6:.2f} MHz is too small to show the loop's sign")
    mask = (t >= TUNE_WINDOW[0]) & (t <= TUNE_WINDOW[1])
    if mask.sum() < 10:
        raise BenchError("too few vtune samples to read its move")
    move = float(vtune[mask][-1] - vtune[mask][0])
    if move == 0.0:
        raise BenchError("vtune did not move")
    wanted = math.copysign(1.0, -detuning / kv)
    return (1 if math.copysign(1.0, move) == wanted else -1), move



def count_transistors(netlist, top):
    subckts = {}
    current = None
    for raw in netlist.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            subckts[current] = []
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            params = [w for w in words[1:] if "=" not in w]
            if params:
                subckts[current].append(params[-1].lower())
    if top.lower() not in subckts:
        raise BenchError(f"no subcircuit {top} to count")

    def count(name, depth=0):
        if depth > 50:
            raise BenchError(f"subcircuit {name} nests too deep")
        total = 0
        for model in subckts[name]:
            if re.match(r"sky130_fd_pr__[np]fet", model):
                total += 1
            elif model in subckts:
                total += count(model, depth + 1)
        return total
    return count(top.lower())


def read_swap(data, vdd):
    """the order the logic read and the swap_q it set, checked to hold from the read through the lock
    window"""
    leads = read_order(data, vdd, *ORDER_WINDOW)
    swap = 0 if leads else 1
    t = waves.vector(data, "time")
    held = waves.vector(data, "v(swap_q)")[t >= ORDER_WINDOW[1]]
    if held.size == 0 or abs(held.min() - swap * vdd) > 0.1 * vdd or abs(held.max() - swap * vdd) > 0.1 * vdd:
        raise BenchError(f"swap_q does not hold {swap} after the order read")
    if read_order(data, vdd, *LOCK_WINDOW) != leads:
        raise BenchError("the cores' lock state changed after the order read")
    return leads, swap


def run_loop_deck(setup, tune):
    """the whole transistor deck at the chosen code and the preset, once for each step, both runs side
    by side; the order the logic read and the swap_q it set are read back from each run and must agree"""
    vdd = setup.spec["vdd"]
    decks = []
    for step in STEPS:
        path = setup.rundir / f"loop_{step}.sp"
        path.write_text(loop_deck(setup, tune["code"], tune["mean"], tune["vtune_preset"], step))
        decks.append(path)
    # the longest runs of the sign-off, so they go ahead of the block runs beside them
    cpu = run_batch(decks, priority=DECK_PRIORITY)
    data = {step: waves.read_raw(setup.rundir / f"loop_{step}.raw") for step in STEPS}
    reads = {step: read_swap(data[step], vdd) for step in STEPS}
    if reads["phase"] != reads["freq"]:
        raise BenchError(f"the two step decks read different orders (swap_q {reads['phase'][1]} and "
                         f"{reads['freq'][1]})")
    leads, swap = reads["phase"]
    return leads, swap, data["phase"], data["freq"], cpu
