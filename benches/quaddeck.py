from corner import INPUT_CM, T_STEP, code_bits

TRIM_MID = 64
DUTY_MID = 8
PHASES = ("i", "ib", "q", "qb")
# qdet's select codes (rtl/malquad_logic.sv): xor/xnor, i/ib, q/qb
SEL_QUAD, SEL_DUTY_I, SEL_DUTY_Q = 0, 1, 2
# the tanks start at about their oscillating mean, as in the buffer bench
TANK_MEAN = 0.65
# about the tanks' own oscillation current, gone within a few periods
PILOT_A = 3e-3
PILOT_DECAY = 0.7e9


def sources(prefix, node, code, width, vdd):
    return [f"v{prefix}{bit} {node}{bit} 0 {level * vdd}" for bit, level in enumerate(code_bits(code, width))]


def detector(clock):
    """qdet is the first instance of every deck, so its transistors draw the same mismatch in the core
    runs and the decision runs of one sample"""
    return f"xqd i ib q qb vtune {clock} chop s0 s1 s2 cmp vdd 0 qdet"


def core_deck(head, spec, bank, ain, codes, swap, vtune, start, phases, t_stop, t_save):
    """malquad_top's blocks less the loop filter at the codes (trim, duty_i, duty_q): vtune is held by a
    source, at the bias cell's preset where vtune is None, and the pump drives it through vpump.
    start: the slow nodes' voltages to begin from (the last run's means), or None for rest; phases:
    the output phases (deg, against the input) that the cores are started at"""
    vdd = spec["vdd"]
    f_in = spec["f_in"]
    trim, duty_i, duty_q = codes
    half = ain / 4
    lines = [head, detector("0")]
    lines += ["vdd vdd 0 {vdd}",
              f"vsp sp 0 sin({INPUT_CM} {half:.6e} {f_in:.6e})",
              f"vsn sn 0 sin({INPUT_CM} {-half:.6e} {f_in:.6e})",
              "rsp sp ckin_p 50\nrsn sn ckin_n 50",
              "ven en 0 {vdd}\nvinj inj_en 0 {vdd}",
              f"vswap swap_q 0 {swap * vdd}\nvch chop 0 0",
              "vs0 s0 0 0\nvs1 s1 0 0\nvs2 s2 0 0",
              ]
    lines += [f"vvt vtune 0 {vdd / 2 if vtune is None else vtune:.5f}", "vpump pump vtune 0"]
    lines += sources("b", "b", bank, 4, vdd)
    lines += sources("t", "t", trim, 7, vdd)
    lines += sources("di", "di", duty_i, 4, vdd)
    lines += sources("dq", "dq", duty_q, 4, vdd)
    # malquad_top as drawn, with the filter left out
    lines += [
        "xbias en ib_rx ib_cora ib_corb ib_spd ib_ord ib_cp ib_c2ci ib_c2cq vd_rep vdd 0 bias",
        "xrx ckin_p ckin_n en ib_rx rx_p rx_n ck_ok vdd 0 cml_rx",
        "xilfd rx_p rx_n inj_en vtune vq_p vq_n b0 b1 b2 b3 ib_cora ib_corb d_a g_a d_b g_b vdd 0 ilfd",
        "xla d_a g_a 0 coil_pi\nxlb d_b g_b 0 coil_pi",
        "xspd rx_p rx_n d_a g_a d_b g_b ord_p ord_n ck_ok ib_spd vs_p vs_n vdd 0 spd",
        "xcp vs_p vs_n ck_ok valid chop ib_cp pump vdd 0 cp",
        "xord d_a g_a d_b g_b en ib_ord order valid ord_p ord_n vdd 0 order",
        "xdac t0 t1 t2 t3 t4 t5 t6 vq_p vq_n vdd 0 qtrim_dac",
        "xbi d_a g_a 0 di0 di1 di2 di3 ib_c2ci i ib vdd 0 cml2cmos",
        "xbq d_b g_b swap_q dq0 dq1 dq2 dq3 ib_c2cq q qb vdd 0 cml2cmos",
        "xdiv q en div vdd 0 tspc_div32",
        "xdli i 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5",
        "xdlib ib 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5",
        "xdlqb qb 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5",
        "cwi i 0 10f\ncwib ib 0 10f\ncwq q 0 10f\ncwqb qb 0 10f",
    ]
    # sampler and wire load on each phase, as in the loop deck
    lines += [f"xcl{node} {node} 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5" for node in PHASES]

    # the dac's 5 kohm drives about 5 pF of trim slices a core, so the charge that the slices take as
    # the cores start would take some 400 ns to return through it, far beyond a run. From 1 ps on, the
    # dac's outputs are held through 100 ohm at their own operating point at the codes, which is where
    # the dac settles them
    lines.append(".model clamp sw vt=0.5 vh=0.1 ron=100 roff=1e12")
    lines.append("vhold hold 0 pwl(0 0 1p 1)")
    lines.append("vheldp heldp 0 0\nvheldn heldn 0 0")
    lines.append("shp vq_p heldp hold 0 clamp\nshn vq_n heldn hold 0 clamp")

    if start is None:
        start = {"d_a": TANK_MEAN, "g_a": TANK_MEAN, "d_b": TANK_MEAN, "g_b": TANK_MEAN, "vd_rep": vdd / 2}
    names = sorted(start)
    for first in range(0, len(names), 8):
        lines.append(".ic " + " ".join(f"v({name})={start[name]:.5f}" for name in names[first:first + 8]))
    # a decaying sine from d to g starts each core: the current leaves d, so d - g crosses upward where
    # the sine's argument passes 180 deg, which puts the core at its phase against the input
    f_out = f_in / 2
    for core, phase in zip("ab", phases):
        lines.append(f"ip{core} d_{core} g_{core} sin(0 {PILOT_A} {f_out:.6e} 0 {PILOT_DECAY:.3e} "
                     f"{(180 - phase) % 360:.3f})")
    # every node, over the last few periods only: the next run starts from their means
    lines.append(".save all")

    # the operating point at the codes gives the dac's outputs, which the hold takes, and the preset
    control = ["set num_threads=1", "op", "let dc_p = v(vq_p)", "let dc_n = v(vq_n)", "let preset = v(vd_rep)",
               'echo "dc_vq_p = $&dc_p"', 'echo "dc_vq_n = $&dc_n"', 'echo "preset_v = $&preset"',
               "alter vheldp dc = $&dc_p", "alter vheldn dc = $&dc_n"]
    if vtune is None:
        control.append("alter vvt dc = $&preset")
    control += [f"tran {T_STEP} {t_stop:.4e} {t_save:.4e} {T_STEP}", "write core.raw"]
    lines.append(".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    return "\n".join(lines)


# the comparator is clocked once the replayed phases have run this long from the averages' start, and
# read while its clock is high
T_CLOCK = 4e-9
T_READ = 2e-9
# qdet's averages, each the rc of a phase or of the xor and xnor paths
AVERAGES = ("avg_a", "avg_b", "avg_i", "avg_ib", "avg_q", "avg_qb")


def replay(node, t, v, period):
    """a source repeating one period of a recorded phase"""
    points = " ".join(f"{x:.5e} {y:.5f}" for x, y in zip(t, v))
    return f"v{node} {node} 0 pwl({points}) r=0"


def decision_deck(head, vdd, sel, chop, waves_period, period, averages):
    """qdet alone on one recorded period of the four phases, repeated, with its averages started at
    their settled values; the comparator is clocked once at T_CLOCK"""
    lines = [head, detector("clk"), "vdd vdd 0 {vdd}", f"vvt vtune 0 {vdd / 2:.4f}"]
    for node in PHASES:
        t, v = waves_period[node]
        lines.append(replay(node, t, v, period))
    lines += sources("s", "s", sel, 3, vdd)
    lines.append(f"vch chop 0 {chop * vdd}")
    lines.append(f"vclk clk 0 pwl(0 0 {T_CLOCK:.4e} 0 {T_CLOCK + 50e-12:.4e} {vdd})")
    lines.append(".ic " + " ".join(f"v(xqd.{name})={averages[name]:.6f}" for name in AVERAGES))
    lines.append(".save v(cmp) v(xqd.cmp_p) v(xqd.cmp_n)")
    lines.append(f".tran {T_STEP} {T_CLOCK + T_READ:.4e} 0 {T_STEP}")
    lines.append(".control\nset num_threads=1\nrun\nwrite decision.raw\n.endc\n.end\n")
    return "\n".join(lines)
