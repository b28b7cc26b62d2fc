from krasp import spice
from krasp.divmeas import level_step, settling_time, temperature_change_pct
from krasp.measure import MeasurementError, average, crossings

FIGURES = ["bias_current_ua", "bias_settle_ns", "bias_tc_pct", "bias_power_uw",
           "bias_preset_step_mv"]

COLD = -40.0
HOT = 125.0
EN_RISE = 20e-9
# preset_en falls after the sequencer's BIAS state of 320 reference cycles
PRESET = 1.28e-6
STEP_AFTER = 50e-9
# The fast charge settles nbias well inside the preset, so the run ends 200 ns
# after preset_en falls, and the final current is averaged over its last 100 ns.
AFTER_PRESET = 0.2e-6
TAIL = 0.1e-6
STOP = EN_RISE + PRESET + AFTER_PRESET
MAX_STEP = 20e-12           # 50 ps stalls at the en edge at ff

EDGE = 100e-12             # en and preset_en switch in about this time


def circuit(corner, en_source, wire_scale=1.0, preset_source="vpreset preset_drive 0 0"):
    # Probe mirrors copy both diodes onto their own supply, with the drain held
    # at the diode voltage so that the copy carries the diode current exactly.
    return "\n".join([
        spice.preamble(corner, wire_scale=wire_scale),
        "vss vss 0 0",
        "vdd vdd 0 {vdd}",
        "vdd_probe vdd_probe 0 {vdd}",
        en_source,
        preset_source,
        "ren en_drive en 1k",
        "rpreset preset_drive preset_en 1k",
        "xbias en preset_en nbias pbias vdd vss bias",
        "Nprobe_n drain_n nbias vss vss nmos_rvt l=40n nfin=5 asej=3.645e-15 adej=3.645e-15 psej=1.89e-07 pdej=1.89e-07",
        "vprobe_n drain_n vss 0.35",
        "Nprobe_p drain_p pbias vdd_probe vdd_probe pmos_rvt l=40n nfin=5 asej=3.645e-15 adej=3.645e-15 psej=1.89e-07 pdej=1.89e-07",
        "vprobe_p drain_p vss 0.35",
        "* CONSUMER MIRRORS",
        "Nload_n load_n nbias vss vss nmos_rvt l=40n nfin=48 asej=3.499e-14 adej=3.499e-14 psej=1.35e-06 pdej=1.35e-06 ; pumps and ring legs",
        "Nload_p load_p pbias vdd_probe vdd_probe pmos_rvt l=40n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=4.86e-07 pdej=4.86e-07",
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


def rising_edge(vdd, time):
    # a tanh edge has no breakpoint for the coarse step to stall on
    return f"{vdd:g}*(1+tanh((time-{time:g})/{EDGE / 4:g}))/2"


def settle_deck(corner, level_n, level_p, en_rise=EN_RISE, stop=STOP, wire_scale=1.0):
    # en and preset_en rise together, and preset_en falls after the BIAS state
    preset_fall = en_rise + PRESET
    if stop < preset_fall + STEP_AFTER + TAIL:
        raise spice.SimulationError(f"the settling run stops at {stop:g} s, before the preset "
                                    f"falls at {preset_fall:g} s and settles")
    middle = en_rise + EDGE / 2
    en = f"ben en_drive 0 v={{{rising_edge(corner.vdd, middle)}}}"
    preset = (f"bpreset preset_drive 0 v={{{rising_edge(corner.vdd, middle)}"
              f"-{rising_edge(corner.vdd, preset_fall + EDGE / 2)}}}")
    return "\n".join([
        circuit(corner, en, wire_scale, preset),
        ".control",
        f"alter vprobe_n dc = {level_n:.6g}",
        f"alter vprobe_p dc = {level_p:.6g}",
        f"tran 1n {stop:g} 0 {MAX_STEP:g}",
        *spice.wrdata_lines("settle.txt", ["v(en)", "v(preset_en)", "v(nbias)",
                                           "i(vprobe_n)"]),
        ".endc",
    ])


def settling(corner, result, operating_current, stop=STOP, tail=TAIL):
    """Settling time from the en edge and the nbias step when preset_en falls.

    The end of the run, after the preset, is checked against the operating point.
    """
    wave = result.wave("settle.txt")
    time = wave["time"]
    current = -wave["i(vprobe_n)"]
    try:
        start = crossings(time, wave["v(en)"], corner.vdd / 2, "rise")[0]
        preset_rise = crossings(time, wave["v(preset_en)"], corner.vdd / 2, "rise")
        preset_fall = crossings(time, wave["v(preset_en)"], corner.vdd / 2, "fall")
        if preset_rise.size != 1 or preset_fall.size != 1:
            raise MeasurementError(f"preset_en rose {preset_rise.size} and fell "
                                   f"{preset_fall.size} times")
        if stop - tail < preset_fall[0] + STEP_AFTER:
            raise MeasurementError("the final average starts before the preset step is over")
        final = average(time, current, stop - tail, stop)
        settle_time = settling_time(time, current, start, final)
        step = level_step(time, wave["v(nbias)"], preset_fall[0], STEP_AFTER)
    except (MeasurementError, IndexError) as exc:
        raise spice.SimulationError(f"bias settling: {exc}") from exc
    if abs(final - operating_current) > 0.01 * operating_current:
        raise spice.SimulationError(f"settled current {final:g} A disagrees with the "
                                    f"operating point {operating_current:g} A")
    return settle_time, step


def run(corner, **options):
    static = spice.run(corner, "bias_static", static_deck(corner),
                       expect=["i_cold", "i_hot", "i_nominal", "p_bias", "level_n",
                               "level_p"])
    values = static.values
    if values["i_nominal"] <= 0:
        raise spice.SimulationError(f"nbias probe carries {values['i_nominal']:g} A")

    settle = spice.run(corner, "bias_settle",
                       settle_deck(corner, values["level_n"], values["level_p"]))
    settle_time, step = settling(corner, settle, values["i_nominal"])

    return {
        "bias_current_ua": values["i_nominal"] * 1e6,
        "bias_settle_ns": settle_time * 1e9,
        "bias_tc_pct": temperature_change_pct(values["i_cold"], values["i_hot"],
                                              values["i_nominal"]),
        "bias_power_uw": values["p_bias"] * 1e6,
        "bias_preset_step_mv": abs(step) * 1e3,
    }
