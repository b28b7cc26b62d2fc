from krasp import spice
from krasp.divmeas import RATIO, divider_ic, division_ok, edge_delay
from krasp.measure import MeasurementError, crossings, frequency, supply_power

FIGURES = ["div_bottom_ok", "div_top_ok", "ring_bottom_ghz", "ring_top_ghz",
           "div_delay_ps", "div_power_uw"]

BANDS = 5
CONTROL_MARGIN = 0.2
RING_STOP = 4e-9
RING_SETTLE = 1.5e-9
TOP_FACTOR = 1.1
DELAY_FREQUENCY = 4.0e9
EDGE = 25e-12
PERIODS = 6
START_STATE = RATIO - 1

# The TSPC flops leave nodes floating by design, and at ff/-40 C the kit's
# leakage is too small for the operating point to converge with the 1e12 shunt.
# A 1e10 shunt (70 pA at full swing) leaves every dynamic node's hold intact.
# The decks tie vss to node 0 directly, because a 0 V vss source carrying
# every current stopped an ss divider run with "timestep too small".
SHUNT = ".option rshunt=1e10"


# RING

def ring_deck(corner, band, vctrl):
    vdd = corner.vdd
    bits = [(band >> bit) & 1 for bit in range(BANDS)]
    nodes = " ".join(f"p{index}" for index in range(10))
    lines = [
        spice.preamble(corner, includes=["ring.sp", "benches/lane_load.sp"]),
        "vdd vdd 0 {vdd}",
        "vdd_ring vdd_ring 0 {vdd}",
        "vdd_lane vdd_lane 0 {vdd}",
        f"vctrl vctrl 0 {vctrl:g}",
        *[f"vband{bit} band{bit} 0 {level * vdd:g}" for bit, level in enumerate(bits)],
        "xbias vdd_ring 0 nbias pbias vdd_ring 0 bias",
        f"xring {nodes} vctrl {' '.join(f'band{bit}' for bit in range(BANDS))} "
        "nbias vdd_ring 0 ring",
    ]

    # LOADS
    for index in range(10):
        lines += [f"xtap{index} p{index} tap{index} vdd 0 tap_buffer",
                  f"xphase{index} p{index} phase{index} vdd 0 phase_buffer",
                  f"xlane{index} phase{index} vdd_lane 0 lane_load"]

    # Opposite .ic on the two halves starts the oscillation without a kick.
    lines += [f".ic v(p0)=0 v(p5)={vdd:g}",
              ".control",
              f"tran 1p {RING_STOP:g} 0 1p",
              *spice.wrdata_lines("ring.txt", ["v(p0)"]),
              ".endc"]
    return "\n".join(lines)


def ring_frequency(corner, result):
    wave = result.wave("ring.txt")
    try:
        edges = crossings(wave["time"], wave["v(p0)"], corner.vdd / 2, "rise")
        return frequency(edges, start=RING_SETTLE)
    except MeasurementError as exc:
        raise spice.SimulationError(f"{result.name}: {exc}") from exc


# DIVIDER

def clock_source(vdd, period, cycles, start):
    points = ["0 0"]
    for cycle in range(cycles):
        rise = start + cycle * period
        fall = rise + period / 2
        points += [f"{rise:.6g} 0", f"{rise + EDGE:.6g} {vdd:g}",
                   f"{fall:.6g} {vdd:g}", f"{fall + EDGE:.6g} 0"]
    return "vclock clock_source 0 pwl(" + " ".join(points) + ")"


def divider_deck(corner, input_frequency, cycles, extra=(), wire_scale=1.0):
    period = 1.0 / input_frequency
    start = 2 * EDGE
    stop = start + cycles * period
    return "\n".join([
        spice.preamble(corner, wire_scale=wire_scale, includes=["divider.sp"]),
        SHUNT,
        "vdd vdd 0 {vdd}",
        "vdd_div vdd_div 0 {vdd}",
        clock_source(corner.vdd, period, cycles, start),
        "rclock clock_source clock 1k",
        "xtap clock in vdd 0 tap_buffer",
        "xdiv in div vdd_div 0 divider",

        # PFD CLOCK INPUT AND ROUTE
        "cr_div div 0 {route_div*cap_scale*wire_scale}",
        "Nload_n div_load div 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07",
        "Nload_p div_load div vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07",

        *divider_ic("xdiv", START_STATE, corner.vdd),
        ".control",
        f"tran 1p {stop:.6g} 0 1p",
        *spice.wrdata_lines("divider.txt", ["v(in)", "v(div)", "i(vdd_div)", *extra]),
        ".endc",
    ])


def divider_edges(corner, result):
    wave = result.wave("divider.txt")
    level = corner.vdd / 2
    try:
        inputs = crossings(wave["time"], wave["v(in)"], level, "rise")
        outputs = crossings(wave["time"], wave["v(div)"], level, "rise")
    except MeasurementError as exc:
        raise spice.SimulationError(f"{result.name}: {exc}") from exc
    return wave, inputs, outputs


def division_figure(corner, result):
    _, inputs, outputs = divider_edges(corner, result)
    try:
        return 1.0 if division_ok(inputs, outputs, RATIO, PERIODS) else 0.0
    except MeasurementError as exc:
        raise spice.SimulationError(f"{result.name}: {exc}") from exc


def delay_and_power(corner, result):
    wave, inputs, outputs = divider_edges(corner, result)
    try:
        if not division_ok(inputs, outputs, RATIO, PERIODS):
            raise MeasurementError("the divider miscounts at 4 GHz")
        delay = edge_delay(inputs, outputs[0], 0)
        power = supply_power(wave["time"], wave["i(vdd_div)"], corner.vdd,
                             outputs[0], outputs[PERIODS])
    except MeasurementError as exc:
        raise spice.SimulationError(f"{result.name}: {exc}") from exc
    return delay, power


def run(corner, **options):
    bottom, top = spice.run_many(corner, [
        ("ring_bottom", ring_deck(corner, 0, CONTROL_MARGIN), []),
        ("ring_top", ring_deck(corner, 2 ** BANDS - 1, corner.vdd - CONTROL_MARGIN), []),
    ])
    ring_bottom = ring_frequency(corner, bottom)
    ring_top = ring_frequency(corner, top)
    if not ring_top > ring_bottom:
        raise spice.SimulationError(f"ring top {ring_top:g} Hz is not above its "
                                    f"bottom {ring_bottom:g} Hz")

    cycles = RATIO * (PERIODS + 1) + 4
    low, high, typical = spice.run_many(corner, [
        ("divider_bottom", divider_deck(corner, ring_bottom, cycles), []),
        ("divider_top", divider_deck(corner, TOP_FACTOR * ring_top, cycles), []),
        ("divider_4ghz", divider_deck(corner, DELAY_FREQUENCY, cycles), []),
    ])
    delay, power = delay_and_power(corner, typical)

    return {
        "div_bottom_ok": division_figure(corner, low),
        "div_top_ok": division_figure(corner, high),
        "ring_bottom_ghz": ring_bottom * 1e-9,
        "ring_top_ghz": ring_top * 1e-9,
        "div_delay_ps": delay * 1e12,
        "div_power_uw": power * 1e6,
    }
