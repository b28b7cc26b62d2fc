from krasp import spice
from krasp.divmeas import settling_time, temperature_change_pct
from krasp.measure import MeasurementError, average, crossings

FIGURES = ["bias_current_ua", "bias_settle_ns", "bias_tc_pct", "bias_power_uw"]

COLD = -40.0
HOT = 125.0
EN_RISE = 20e-9
# the nbias filter (tau about 220 ns) sets the settling, so the run is long and
# its step is coarse; the start-up itself is over in under 0.5 ns
STOP = 3.0e-6
TAIL = 0.5e-6
MAX_STEP = 10e-12           # 20 ps stalls in the start-up at ff

EN_EDGE = 100e-12          # en rises in about this time


def circuit(corner, en_source, wire_scale=1.0):
    # Probe mirrors copy both diodes onto their own supply, with the drain held
    # at the diode voltage so that the copy carries the diode current exactly.
    return "\n".join([
        spice.preamble(corner, wire_scale=wire_scale),
        "vss vss 0 0",
        "vdd vdd 0 {vdd}",
        "vdd_probe vdd_probe 0 {vdd}",
        en_source,
        "ren en_drive en 1k",
        "xbias en 0 nbias pbias vdd vss bias",
        "Nprobe_n drain_n nbias vss vss nmos_rvt l=40n nfin=5",
        "vprobe_n drain_n vss 0.35",
        "Nprobe_p drain_p pbias vdd_probe vdd_probe pmos_rvt l=40n nfin=5",
        "vprobe_p drain_p vss 0.35",
        "* CONSUMER MIRRORS",
        "Nload_n load_n nbias vss vss nmos_rvt l=40n nfin=48 ; pumps and ring legs",
        "Nload_p load_p pbias vdd_probe vdd_probe pmos_rvt l=40n nfin=16",
        "vload_n load_n vss {vdd/2}",
        "vload_p load_p vss {vdd/2}",
    ])


def match_probes():
    return ["op",
            "let nlevel = v(nbias)",
            "let plevel = v(pbias)",
            "alter vprobe_n dc = $&nlevel",
            "alter vprobe_p dc = $&plevel",
            "op"]


def static_deck(corner, wire_scale=1.0):
    lines = [circuit(corner, "ven en_drive 0 {vdd}", wire_scale), ".control"]
    for label, temp in (("cold", COLD), ("hot", HOT), ("nominal", corner.temp)):
        lines.append(f"set temp={temp:g}")
        lines += match_probes()
        lines.append(f"let i_{label} = -i(vprobe_n)")
        lines.append(f"print i_{label}")
    lines += [f"let p_bias = -{corner.vdd:g} * i(vdd)",
              "let level_n = v(nbias)",
              "let level_p = v(pbias)",
              "print p_bias level_n level_p",
              ".endc"]
    return "\n".join(lines)


def settle_deck(corner, level_n, level_p, en_rise=EN_RISE, stop=STOP, wire_scale=1.0):
    # a tanh edge has no breakpoint for the coarse step to stall on
    source = (f"ben en_drive 0 v={{{corner.vdd:g}*(1+tanh((time-{en_rise + EN_EDGE / 2:g})"
              f"/{EN_EDGE / 4:g}))/2}}")
    return "\n".join([
        circuit(corner, source, wire_scale),
        ".control",
        f"alter vprobe_n dc = {level_n:.6g}",
        f"alter vprobe_p dc = {level_p:.6g}",
        f"tran 1n {stop:g} 0 {MAX_STEP:g}",
        *spice.wrdata_lines("settle.txt", ["v(en)", "i(vprobe_n)"]),
        ".endc",
    ])


def settling(corner, result, operating_current, stop=STOP, tail=TAIL):
    """Settling time from the en edge, with the end of the run checked against the operating point."""
    wave = result.wave("settle.txt")
    time = wave["time"]
    current = -wave["i(vprobe_n)"]
    try:
        start = crossings(time, wave["v(en)"], corner.vdd / 2, "rise")[0]
        final = average(time, current, stop - tail, stop)
        settle_time = settling_time(time, current, start, final)
    except (MeasurementError, IndexError) as exc:
        raise spice.SimulationError(f"bias settling: {exc}") from exc
    if abs(final - operating_current) > 0.01 * operating_current:
        raise spice.SimulationError(f"settled current {final:g} A disagrees with the "
                                    f"operating point {operating_current:g} A")
    return settle_time


def run(corner, **options):
    static = spice.run(corner, "bias_static", static_deck(corner),
                       expect=["i_cold", "i_hot", "i_nominal", "p_bias", "level_n",
                               "level_p"])
    values = static.values
    if values["i_nominal"] <= 0:
        raise spice.SimulationError(f"nbias probe carries {values['i_nominal']:g} A")

    settle = spice.run(corner, "bias_settle",
                       settle_deck(corner, values["level_n"], values["level_p"]))
    settle_time = settling(corner, settle, values["i_nominal"])

    return {
        "bias_current_ua": values["i_nominal"] * 1e6,
        "bias_settle_ns": settle_time * 1e9,
        "bias_tc_pct": temperature_change_pct(values["i_cold"], values["i_hot"],
                                              values["i_nominal"]),
        "bias_power_uw": values["p_bias"] * 1e6,
    }
