import os

from benches.slicebench import (PRE_STOP_NS, STEP_PS, TAPS, BenchError, decide, pre_regeneration, records, saves,
                                set_code, set_input, threshold)
from benches.train import GATES, differentials, gain, trim_gain

CENTRED_SPREAD_MV = 2.0


def ripple_source(environ=os.environ):
    """Peak-to-peak ripple on the board supply and its frequency."""
    try:
        return float(environ["SIGNOFF_RIPPLE_VPP"]), float(environ["SIGNOFF_RIPPLE_HZ"])
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run the bench through signoff") from None


def ac_control(corner, lanes, hz, codes, gates=False):
    """Operating point and a one-frequency .ac from the board supply with every lane at its code,
    echoing every window tap and, with gates, each lane's coarse and fine gate differentials."""
    control = []
    for lane in lanes:
        control += set_code(corner, lane, *codes[lane.name])
    control.append("op")
    for window in "ab":
        for k in range(TAPS):
            control += [f"let level = v(lad{window}{k})", f'echo "tapdc {window} {k} $&level"']
    control += ["alter vddb acmag=1", f"ac lin 1 {hz} {hz}"]
    for window, nodes in (("a", [f"lada{k}" for k in range(TAPS)]), ("b", [f"ladb{k}" for k in range(TAPS)]),
                          ("supply", ["vdd", "top"])):
        for k, node in enumerate(nodes):
            control += [f"let wre = real(v({node}))", f"let wim = imag(v({node}))",
                        f'echo "tapac {window} {k} $&wre $&wim"']
    if gates:
        for lane in lanes:
            n = lane.name
            for pair in "cf":
                control += [f"let wave = v(xs{n}.g{pair}p) - v(xs{n}.g{pair}n)", "let wre = real(wave)",
                            "let wim = imag(wave)", f'echo "gateac {pair} {n} $&wre $&wim"']
    return control


def phasors(output):
    """DC value of every window tap, and the phasor of every tap, VDD and TOP per volt on the board."""
    levels, waves = records(output, "tapdc"), records(output, "tapac")
    dc, ac = {}, {}
    for window in "ab":
        for k in range(TAPS):
            try:
                (dc[window, k],), (real, imaginary) = levels[window, str(k)], waves[window, str(k)]
            except (KeyError, ValueError):
                raise BenchError(f"no complete record for tap {k} of window {window.upper()}") from None
            ac[window, k] = complex(real, imaginary)
    for k, node in enumerate(("vdd", "top")):
        try:
            real, imaginary = waves["supply", str(k)]
        except (KeyError, ValueError):
            raise BenchError(f"no .ac record for {node}") from None
        ac[node] = complex(real, imaginary)
    # the source only takes its .ac magnitude through alter; a deck that ignored it leaves VDD still
    if not 0.5 < abs(ac["vdd"]) < 1.5:
        raise BenchError(f"VDD moves {abs(ac['vdd']):.3f} V per volt on the board in the .ac")
    return dc, ac


def threshold_ripple(gains, gate_waves, vpp):
    """Peak-to-peak threshold ripple from the coarse and fine trim gains and the phasors of the
    coarse and fine gate differentials per volt of supply ripple."""
    (coarse_gain, fine_gain), (coarse_wave, fine_wave) = gains, gate_waves
    return vpp * abs(coarse_gain * coarse_wave + fine_gain * fine_wave)


def gate_lines(lanes, tag):
    """Trim gates at the start of the last transient, which is the operating point of its code."""
    lines = []
    for lane in lanes:
        n = lane.name
        lines += [f"let g{n}_{gate} = v(xs{n}.{gate})[0]" for gate in GATES]
        lines.append(f'echo "gate {tag} {n} ' + " ".join(f"$&g{n}_{gate}" for gate in GATES) + '"')
    return lines


def save_line(lanes):
    return saves(lanes, internal=True) + " " + " ".join(f"xs{lane.name}.{gate}" for lane in lanes for gate in GATES)


def two_points(corner, lanes, centres, spread_mv):
    control = []
    for side, offset in (("lo", -spread_mv), ("hi", spread_mv)):
        for lane in lanes:
            control += set_input(lane, (centres[lane.name] + offset) * 1e-3)
        control += decide(PRE_STOP_NS, STEP_PS)
        for lane in lanes:
            control += pre_regeneration(corner, lane, side)
        control += gate_lines(lanes, side)
    return control


def centred(rows, lanes, centres, spread_mv):
    """Threshold in mV and pre-regeneration gain of every lane from its two points."""
    found = {}
    for lane in lanes:
        try:
            low, high = rows["lo", lane.name], rows["hi", lane.name]
        except KeyError:
            raise BenchError(f"lane {lane.name}: no pre-regeneration record") from None
        centre = centres[lane.name]
        found[lane.name] = (threshold(low, high, centre - spread_mv, centre + spread_mv),
                            gain(low, high, (centre - spread_mv) * 1e-3, (centre + spread_mv) * 1e-3))
    return found


def gate_phasors(output, lanes):
    """Phasors of each lane's coarse and fine gate differentials per volt on the board."""
    waves = records(output, "gateac")
    found = {}
    for lane in lanes:
        try:
            found[lane.name] = tuple(complex(*waves[pair, lane.name]) for pair in "cf")
        except (KeyError, TypeError):
            raise BenchError(f"lane {lane.name}: no complete .ac record of its trim gates") from None
    return found


def stepped(code, kind):
    """One coarse or four fine steps from a code, towards zero correction where the code allows."""
    sign, coarse, fine = code
    if kind == "coarse":
        return sign, coarse - 1 if coarse > 0 else coarse + 1, fine
    return sign, coarse, fine - 4 if fine >= 4 else fine + 4


def rising(code, step):
    """Whether the step raises the threshold: larger magnitudes raise it at sign 0 and lower it
    at sign 1."""
    sign, coarse, fine = code
    larger = 4 * step[1] + step[2] > 4 * coarse + fine
    return larger == (sign == 0)


def code_gain_control(corner, lanes, codes, centres):
    """Two points about each lane's threshold at its code, then each code step from the point on
    the side the step moves the threshold to."""
    control = []
    for lane in lanes:
        control += set_code(corner, lane, *codes[lane.name])
    control += two_points(corner, lanes, centres, CENTRED_SPREAD_MV)
    for kind in ("coarse", "fine"):
        for lane in lanes:
            step = stepped(codes[lane.name], kind)
            offset = CENTRED_SPREAD_MV if rising(codes[lane.name], step) else -CENTRED_SPREAD_MV
            control += set_code(corner, lane, *step)
            control += set_input(lane, (centres[lane.name] + offset) * 1e-3)
        control += decide(PRE_STOP_NS, STEP_PS)
        for lane in lanes:
            control += pre_regeneration(corner, lane, kind)
        control += gate_lines(lanes, kind)
    return control


def code_gains(output, lanes, codes, centres):
    """Coarse and fine trim gains of each lane at its code, from the records of code_gain_control."""
    pres, gates = records(output, "pre"), records(output, "gate")
    found = centred(pres, lanes, centres, CENTRED_SPREAD_MV)
    result = {}
    for lane in lanes:
        n = lane.name
        per_volt = []
        for index, kind in enumerate(("coarse", "fine")):
            side = "hi" if rising(codes[n], stepped(codes[n], kind)) else "lo"
            try:
                per_volt.append(trim_gain(pres[side, n][0], pres[kind, n][0], differentials(gates[side, n])[index],
                                          differentials(gates[kind, n])[index], found[n][1]))
            except KeyError:
                raise BenchError(f"lane {n}: no record of its {kind} step") from None
        result[n] = tuple(per_volt)
    return result


def threshold_waves(gains, waves):
    """Threshold phasor of each lane per volt of board ripple."""
    try:
        return {name: gains[name][0] * waves[name][0] + gains[name][1] * waves[name][1] for name in gains}
    except KeyError as missing:
        raise BenchError(f"lane {missing.args[0]}: no gate phasors") from None
