import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))
VDD = 3.3
NS = 1e-3  # us


def nominal(**changes):
    case = dict(
        s_rise=0.12, s_fall=-0.12, g=1.0, tap=0.25, offset_pct=0.5, parabola={}, bumps=[],
        cm_slope=0.0005, idd0=20.0, idd_slope=0.5, boost={}, step=2.0, t_end=120.0,
        dir_toggles=[20.0, 40.0, 60.0, 80.0, 100.0],
        rst_pulses=[(None, 0.5), (40.0, 40.5), (80.0, 80.5)], sel_toggles=[70.0],
        swap_vop_vom=False, flat_vramp=False,
        reset_excess=0.05, reset_tau_vop=0.03, reset_tau_vom=0.03,
    )
    case.update(changes)
    return case


def level(toggles, start_high, t):
    """Digital level at t: vdd/2 exactly at a toggle, else low/high."""
    if t in toggles:
        return VDD / 2
    high = start_high
    for toggle in toggles:
        if toggle < t:
            high = not high
    return VDD if high else 0.0


def rst_value(case, t):
    value = 0.0
    for rise, fall in case["rst_pulses"]:
        if (rise is not None and t == rise) or t == fall:
            return VDD / 2
        if (rise is None or t > rise) and t < fall:
            value = VDD
    return value


def vd(case, t):
    """Integral of the slope: rising while DIR is high."""
    edges = [0.0] + case["dir_toggles"] + [case["t_end"]]
    value = -case["s_fall"] * 20.0 / 2
    high = False
    for start, end in zip(edges, edges[1:]):
        slope = case["s_rise"] if high else case["s_fall"]
        if t <= end:
            return value + slope * (t - start)
        value += slope * (end - start)
        high = not high
    return value


def period_start(case, t):
    starts = [0.0] + [rise for rise, _ in case["rst_pulses"] if rise is not None]
    return max(s for s in starts if s <= t)


def full_scale(case):
    return case["g"] * abs(case["s_fall"]) * 18.0


def vramp(case, t):
    if case["flat_vramp"]:
        return case["tap"]
    sel_high = level(case["sel_toggles"], False, t) > VDD / 2
    delta = case["offset_pct"] / 100 * full_scale(case)
    tap = case["tap"] - (delta if sel_high else 0.0)
    start = period_start(case, t)
    value = tap - case["g"] * (vd(case, t) - vd(case, start))
    period = int(round(start / 40.0))
    tau = t - start
    if period in case["parabola"] and 0.0 <= tau <= 20.0:
        value += case["parabola"][period] * ((tau - 10.0) ** 2 - 100.0)
    for at, dv in case["bumps"]:
        if t == at:
            value += dv
    return value


def first_reset(case):
    """The first RST pulse that rises (ramp 1's), as a list of at most one (rise, fall)."""
    return [pulse for pulse in case["rst_pulses"] if pulse[0] is not None][:1]


def reset_excess(case, tau, t):
    """The first reset that rises finds its node reset_excess above its level (its value at the
    reset's end) and restores it with tau (us); VOP and VOM alike, so that Vd holds its level."""
    for rise, fall in first_reset(case):
        if rise <= t <= fall:
            return case["reset_excess"] * math.exp(-(t - rise) / tau)
    return 0.0


def ota_cm(case, t):
    start = period_start(case, t)
    value = 0.25 + case["g"] * (vd(case, start) - vd(case, t)) / 2
    period = int(round(start / 40.0))
    if period in case["boost"] and 0.0 <= t - start <= 20.0:
        value += case["boost"][period]
    return value


def times(case):
    # a 2 us grid from 1 us puts each window's ends (edge start + 1 us, edge end - 1 us) on samples;
    # each digital event gets its instant (at vdd/2) and 1 ns either side
    events = set(case["dir_toggles"]) | set(case["sel_toggles"])
    for rise, fall in case["rst_pulses"]:
        events |= {fall} | ({rise} if rise is not None else set())
    points = {0.0, case["t_end"]} | {1.0 + k * case["step"] for k in range(int(case["t_end"] / case["step"]) + 1)}
    for event in events:
        points |= {event - NS, event, event + NS}
    points |= {at for at, _ in case["bumps"]}
    # 2.5 ns samples through the first reset that rises (ramp 1's), where the nodes' decay is read
    for rise, fall in first_reset(case):
        points |= {round(rise + k * 2.5 * NS, 9) for k in range(int(round((fall - rise) / (2.5 * NS))) + 1)}
    return sorted(p for p in points if 0.0 <= p <= case["t_end"])


NAMES = ["time", "v(vramp)", "v(vop)", "v(vom)", "i(vdd)", "v(dir)", "v(sel)", "v(rst)", "v(xdut.inp)", "v(xdut.inm)"]


def rows(case):
    for t in times(case):
        # a reset that rises holds both nodes at their levels (their values at its end) plus the excess
        held = next((fall for rise, fall in first_reset(case) if rise <= t <= fall), t)
        cm = 1.65 + case["cm_slope"] * held
        d = vd(case, held)
        vop = cm + d / 2 + reset_excess(case, case["reset_tau_vop"], t)
        vom = cm - d / 2 + reset_excess(case, case["reset_tau_vom"], t)
        if case["swap_vop_vom"]:
            vop, vom = vom, vop
        ocm = ota_cm(case, t)
        yield [
            t * 1e-6, vramp(case, t), vop, vom, -(case["idd0"] + case["idd_slope"] * t) * 1e-6,
            level(case["dir_toggles"], False, t), level(case["sel_toggles"], False, t),
            rst_value(case, t), ocm + 0.001, ocm - 0.001,
        ]


def table(case, ngspice_format=False):
    """The names line and the rows, as lines of text."""
    if ngspice_format:
        return [" " + "".join(f"{name:<15}" for name in NAMES)] + ["".join(f"{value: .7e} " for value in row) for row in rows(case)]
    return [" ".join(NAMES)] + [" ".join(f"{value:.9g}" for value in row) for row in rows(case)]


def text(about, case, ngspice_format=False):
    lines = [f"# generated by tests/cases/measure/make_cases.py, not simulator output: {about}"] + table(case, ngspice_format)
    return "\n".join(lines) + "\n"


def write(name, content):
    os.makedirs(os.path.join(HERE, name), exist_ok=True)
    with open(os.path.join(HERE, name, "ramp.txt"), "w") as out:
        out.write(content)


def deviation_a(pct):
    """Parabola coefficient (V/us^2) whose deviation over the 18 us window is pct of FS = 2.16 V:
    the interpolant of a u^2 on a 2 us grid over u = -9..9 deviates from its line by a (18^2 - 2^2)/6."""
    return pct / 100 * 2.16 * 6 / (18.0 ** 2 - 2.0 ** 2)


# Slopes of Vd that put slope_mismatch_pct at 0.99 and 1.01 of its 1.0% limit: s_fall = -0.1 (1 - x),
# with x = 2m/(2 + m), m = 0.0099 and 0.0101.
S_FALL_0P99 = -0.1 * (1 - 2 * 0.0099 / 2.0099)
S_FALL_1P01 = -0.1 * (1 - 2 * 0.0101 / 2.0101)

CASES = {
    "triangle": ("nominal bench: slopes +-0.12 V/us, offset 0.5% FS, no parabola, -i(vdd) 20 uA + 0.5 uA/us t, "
                 "cm 1.65 V + 0.5 mV/us t", nominal()),
    "slope_1p005": ("Vd slopes +0.100 and -0.099 V/us: slope mismatch 1.005%", nominal(s_rise=0.1, s_fall=-0.099)),
    "slope_0p99": ("Vd slopes +0.1 and %.10f V/us: slope mismatch 0.99%%" % S_FALL_0P99, nominal(s_rise=0.1, s_fall=S_FALL_0P99)),
    "slope_1p01": ("Vd slopes +0.1 and %.10f V/us: slope mismatch 1.01%%" % S_FALL_1P01, nominal(s_rise=0.1, s_fall=S_FALL_1P01)),
    "parabola": ("both ramps with 0.0005 V/us^2 ((tau - 10 us)^2 - 100 us^2) added: deviation 1.2346% FS",
                 nominal(parabola={1: 0.0005, 2: 0.0005})),
    "deviation_1p98": ("both ramps with a parabola of deviation 1.98% FS", nominal(parabola={1: deviation_a(1.98), 2: deviation_a(1.98)})),
    "deviation_2p02": ("both ramps with a parabola of deviation 2.02% FS", nominal(parabola={1: deviation_a(2.02), 2: deviation_a(2.02)})),
    "deviation_ramp1_worse": ("parabolas of 1.5% FS on ramp 1 and 1.0% FS on ramp 2",
                              nominal(parabola={1: deviation_a(1.5), 2: deviation_a(1.0)})),
    "deviation_ramp2_worse": ("parabolas of 1.0% FS on ramp 1 and 1.5% FS on ramp 2",
                              nominal(parabola={1: deviation_a(1.0), 2: deviation_a(1.5)})),
    "offset_0p396": ("ramp 2 0.396% FS below ramp 1", nominal(offset_pct=0.396)),
    "offset_0p404": ("ramp 2 0.404% FS below ramp 1", nominal(offset_pct=0.404)),
    "offset_0p594": ("ramp 2 0.594% FS below ramp 1", nominal(offset_pct=0.594)),
    "offset_0p606": ("ramp 2 0.606% FS below ramp 1", nominal(offset_pct=0.606)),
    "sel_swapped": ("SEL sense swapped: ramp 2 (SEL high) 0.5% FS above ramp 1", nominal(offset_pct=-0.5)),
    "swing_1p98": ("Vd slopes +-0.099 V/us: swing 1.98 V", nominal(s_rise=0.099, s_fall=-0.099)),
    "swing_2p02": ("Vd slopes +-0.101 V/us: swing 2.02 V", nominal(s_rise=0.101, s_fall=-0.101)),
    "idd_148p5": ("-i(vdd) 148.5 uA throughout", nominal(idd0=148.5, idd_slope=0.0)),
    "idd_151p5": ("-i(vdd) 151.5 uA throughout", nominal(idd0=151.5, idd_slope=0.0)),
    "ota_cm_ramp1_higher": ("OTA input cm raised 0.05 V over ramp 1's edge, 0.5 V over the first edge (not a ramp)",
                            nominal(boost={0: 0.5, 1: 0.05})),
    "ota_cm_ramp2_higher": ("OTA input cm raised 0.07 V over ramp 2's edge, 0.5 V over the first edge (not a ramp)",
                            nominal(boost={0: 0.5, 2: 0.07})),
    "ota_cm_ramp1_lower": ("OTA input cm lowered 0.04 V over ramp 1's edge, 0.2 V over the first edge (not a ramp)",
                           nominal(boost={0: -0.2, 1: -0.04})),
    "ota_cm_ramp2_lower": ("OTA input cm lowered 0.06 V over ramp 2's edge, 0.2 V over the first edge (not a ramp)",
                           nominal(boost={0: -0.2, 2: -0.06})),
    "ota_cm_0p248": ("OTA input cm lowered 0.062 V over both ramps' edges: least 0.248 V", nominal(boost={1: -0.062, 2: -0.062})),
    "ota_cm_0p252": ("OTA input cm lowered 0.058 V over both ramps' edges: least 0.252 V", nominal(boost={1: -0.058, 2: -0.058})),
    "ota_cm_1p548": ("OTA input cm raised 0.158 V over both ramps' edges: greatest 1.548 V", nominal(boost={1: 0.158, 2: 0.158})),
    "ota_cm_1p552": ("OTA input cm raised 0.162 V over both ramps' edges: greatest 1.552 V", nominal(boost={1: 0.162, 2: 0.162})),
    "headroom_0p202": ("tap 0.698 V: VRAMP tops at 3.098 V, 0.202 V below the 3.3 V supply", nominal(tap=0.698)),
    "headroom_0p198": ("tap 0.702 V: VRAMP tops at 3.102 V, 0.198 V below the 3.3 V supply", nominal(tap=0.702)),
    "floor_0p248": ("tap 0.2588 V: VRAMP's least is ramp 2's tap, 0.248 V", nominal(tap=0.2588)),
    "floor_0p252": ("tap 0.2628 V: VRAMP's least is ramp 2's tap, 0.252 V", nominal(tap=0.2628)),
    "vramp_peak_early": ("VRAMP bumps: -0.5 V at 0 us and +3 V at 0.25 us (during the first RST), +1.5 V at 10 us, -1.4 V at 110 us",
                         nominal(bumps=[(0.0, -0.5), (0.25, 3.0), (10.0, 1.5), (110.0, -1.4)])),
    "vramp_peak_late": ("VRAMP bumps: -0.5 V at 0 us and +3 V at 0.25 us (during the first RST), -1.4 V at 10 us, +1.5 V at 110 us",
                        nominal(bumps=[(0.0, -0.5), (0.25, 3.0), (10.0, -1.4), (110.0, 1.5)])),
    # The reset's decay: memory exp(-0.5 us / tau) once the decay is carried on (tau 0.03 us: 0.058
    # ppm); 1 ppm is at tau = 0.5 / ln(1e6) = 0.036191 us.
    "reset_0p93ppm": ("VOP restored with tau 0.0360 us: memory exp(-0.5/0.036) = 0.93 ppm", nominal(reset_tau_vop=0.0360)),
    "reset_1p08ppm": ("VOP restored with tau 0.0364 us: memory exp(-0.5/0.0364) = 1.08 ppm", nominal(reset_tau_vop=0.0364)),
    "reset_vop_slower": ("VOP restored with tau 0.04 us, VOM with 0.02 us", nominal(reset_tau_vop=0.04, reset_tau_vom=0.02)),
    "reset_vom_slower": ("VOP restored with tau 0.02 us, VOM with 0.04 us", nominal(reset_tau_vop=0.02, reset_tau_vom=0.04)),
    "reset_unfinished": ("VOM restored with tau 0.3 us: still moving at the reset's end", nominal(reset_tau_vom=0.3)),
    # Inputs that must fail.
    "reset_excess_small": ("nodes 3 mV off their level at the reset: too little to read a decay from", nominal(reset_excess=0.003)),
    "flat_vramp": ("VRAMP constant at 0.25 V: FS is zero", nominal(flat_vramp=True)),
    "sel_in_window": ("SEL rises at 90 us, inside ramp 2's window: no ramp pair", nominal(sel_toggles=[90.0])),
    "vd_inverted": ("v(vop) and v(vom) swapped: Vd falls while DIR is high", nominal(swap_vop_vom=True)),
    "no_rst": ("RST never high", nominal(rst_pulses=[])),
    "coarse_step": ("a 6 us grid: 3 samples inside each ramp window", nominal(step=6.0)),
}


def main():
    # triangle in ngspice's own number format, the others shorter to keep them small
    for name, (about, case) in CASES.items():
        write(name, text(about, case, ngspice_format=name == "triangle"))
    names_line, *data = table(nominal())
    header = [None, names_line]
    # Broken copies of the nominal bench; each says where it is broken.
    index_50 = next(i for i, row in enumerate(data) if float(row.split()[0]) >= 49e-6)
    index_90 = next(i for i, row in enumerate(data) if float(row.split()[0]) >= 89e-6)

    def broken(name, about, lines, end="\n"):
        write(name, "\n".join([f"# generated by tests/cases/measure/make_cases.py, not simulator output: {about}"] + lines) + end)

    names = header[1].split()
    no_inm = [" " + "".join(f"{n:<15}" for n in names[:-1])] + [" ".join(row.split()[:-1]) for row in data]
    broken("missing_column", "nominal bench without the v(xdut.inm) column", no_inm)
    cut_row = data[:index_50] + [" ".join(data[index_50].split()[:6])] + data[index_50 + 1:]
    broken("truncated_row", f"nominal bench, the row at 49 us (line {index_50 + 3}) cut to 6 fields", [header[1]] + cut_row)
    broken("truncated_edges", "nominal bench cut after 89 us (ramp 2's edge incomplete)", [header[1]] + data[:index_90 + 1])
    last = data[-1]
    broken("cut_mid_line", "nominal bench, the last line cut inside its last number, no line end",
           [header[1]] + data[:-1] + [last[: len(last) - 3]], end="")
    garbled = data[:index_50] + [data[index_50].replace("e-05", "x-05", 1)] + data[index_50 + 1:]
    broken("nonnumeric", f"nominal bench, time at 49 us (line {index_50 + 3}) garbled to x-05", [header[1]] + garbled)
    fields = data[index_50].split()
    fields[1] = "nan"
    with_nan = data[:index_50] + [" ".join(fields)] + data[index_50 + 1:]
    broken("nan_field", f"nominal bench, v(vramp) at 49 us (line {index_50 + 3}) is nan", [header[1]] + with_nan)
    swapped = data[:index_50] + [data[index_50 + 1], data[index_50]] + data[index_50 + 2:]
    broken("time_not_increasing", f"nominal bench, rows at lines {index_50 + 3} and {index_50 + 4} swapped", [header[1]] + swapped)
    duplicate = " " + "".join(f"{n:<15}" for n in names[:-1] + ["v(vop)"])
    broken("duplicate_column", "nominal bench whose last column is named v(vop) as well as the third", [duplicate] + data)
    broken("no_names", "nominal bench without its line of names (wrdata without wr_vecnames)", data)


if __name__ == "__main__":
    main()
