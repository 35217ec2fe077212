"""Two-tone intermodulation of the filter, its transconductor and its out stage."""

import sys

import numpy as np

from smidge import bench, measure, spice

TONES_HZ = (2.8e6, 3.2e6)
TONE_AMPS = 5e-6
SETTLE_S = 5e-6
RECORD_S = 25e-6
RECORDED = ("load", "lower", "upper", "sensed", "out_input")

# ammeters between biquad_hi and the out stage
OUT_SENSE_NETS = ("senseop", "senseon")
OUT_SENSED = "i(v.xdut.vsenseop) - i(v.xdut.vsenseon)"


def drive_volts(corner, code):
    """Mixer amplitude of each tone that puts TONE_AMPS peak of differential current into biquad_lo.

    Returns the amplitudes and the transconductance that each tone sees, from
    the mixer's differential volt to the differential current entering biquad_lo.
    """
    low, high = TONES_HZ

    # sweep the tones and both products, on a grid that holds the tones exactly
    control = "\n".join([
        "op",
        f"ac lin 4 {2 * low - high:g} {2 * high - low:g}",
        f"let sensed = {bench.SENSED}",
        "wrdata sensed.txt sensed"])
    folder, _ = corner.run("Filter AC into biquad_lo", code, corner.temp, corner.vdd,
                           bench.mixer() + "\n" + bench.injection(0), control, sensed=True)
    table = spice.read_wrdata(folder / "sensed.txt", ["sensed"])
    freq = table[:, 0].real

    delivered = []
    for tone in TONES_HZ:
        rows = np.flatnonzero(np.isclose(freq, tone, rtol=1e-6))
        if rows.size != 1:
            raise spice.SimulationError(f"{folder}: the AC sweep does not hold {tone:g} Hz once")
        delivered.append(float(abs(table[rows[0], 1])))
    if min(delivered) <= 0:
        raise spice.SimulationError(f"{folder}: no current enters biquad_lo")
    return [TONE_AMPS / value for value in delivered], delivered


def sensed_out(text, source="top level"):
    """The sensed top level with the out stage's inputs fed through 0 V sources as well.

    The current entering the out stage is then OUT_SENSED.
    """
    # biquad_hi ports vl vss vgp inp inn outp outn, out ports vdd vss vl inp inn outp outn ibias
    return bench.sense_link(text, "biquad_hi", (9, slice(6, 8)), "out", (10, slice(4, 6)),
                            OUT_SENSE_NETS, "biquad_hi", source)


def record(corner, code, volts):
    """Time and the RECORDED signals of a two-tone transient with the given mixer amplitudes."""
    stimulus = bench.mixer(tones=list(zip(TONES_HZ, volts))) + "\n" + bench.injection(0)
    control = "\n".join([
        f"tran 2n {RECORD_S:g} 0 2n",
        "let load = v(outp) - v(outn)",
        "let lower = v(xdut.lp) - v(xdut.ln)",
        "let upper = v(xdut.hp) - v(xdut.hn)",
        f"let sensed = {bench.SENSED}",
        f"let out_input = {OUT_SENSED}",
        "wrdata tran.txt " + " ".join(RECORDED)])

    # sense biquad_lo's input and the out stage's input in one top level
    top = sensed_out(bench.sensed_top(corner.top.read_text(), corner.top), corner.top)
    body = "\n".join([f".include {corner.netlist}", top, bench.fixture(code, corner.mixer_common),
                      stimulus])
    folder, _ = corner.run_deck(corner.wrap("Filter two tones", corner.temp, corner.vdd, body, control))
    table = spice.read_wrdata(folder / "tran.txt", list(RECORDED))
    return table[:, 0], {name: table[:, index + 1] for index, name in enumerate(RECORDED)}


def stage_im3_dbc(time, current, voltage):
    """IM3 that a stage adds between its input current and its output voltage, in dBc of the weaker tone.

    The products already in the input current are carried to the output with the
    stage's own gain, taken at each product's frequency on the line through its
    gains at the two tones, and removed before the products are compared.
    """
    low, high = TONES_HZ
    freqs = [low, high, 2 * low - high, 2 * high - low]
    inputs = measure.tone_phasors(time, current, freqs, t_start=SETTLE_S)
    outputs = measure.tone_phasors(time, voltage, freqs, t_start=SETTLE_S)
    floor = 10 ** (-measure.MISSING_TONE_DB / 20)
    if not min(abs(inputs[:2])) > floor * max(abs(inputs[:2])):
        raise spice.SimulationError("the tones are missing from the current entering the stage")

    gains = outputs[:2] / inputs[:2]
    slope = (gains[1] - gains[0]) / (high - low)
    carried = [(gains[0] + slope * (f - low)) * inputs[index + 2] for index, f in enumerate(freqs[2:])]
    own = [abs(outputs[index + 2] - carried[index]) for index in range(2)]
    with np.errstate(divide="ignore"):
        return measure.worst(*(20 * np.log10(value / min(abs(outputs[:2]))) for value in own))


def twotone(corner):
    code = bench.search(corner)
    volts, delivered = drive_volts(corner, code)
    bench.report(drive_low_mv=volts[0] * 1e3, drive_high_mv=volts[1] * 1e3,
                 gm_low_us=delivered[0] * 1e6, gm_high_us=delivered[1] * 1e6)

    # measure after the first SETTLE_S, at the load, both sections and the transconductor
    time, signals = record(corner, code, volts)
    tones = measure.tone_amplitudes(time, signals["sensed"], TONES_HZ, t_start=SETTLE_S)
    products = {name: measure.im3_dbc(time, signals[name], *TONES_HZ, t_start=SETTLE_S)
                for name in ("load", "lower", "upper", "sensed")}
    bench.report(sensed_low_ua=tones[0] * 1e6, sensed_high_ua=tones[1] * 1e6,
                 im3_dbc=products["load"], im3_lower_node_dbc=products["lower"],
                 im3_upper_node_dbc=products["upper"], im3_gm_dbc=products["sensed"],
                 trim_code=code)

    # the out stage's own products, from the current entering it to the load
    # A top level whose out stage draws no current (a voltage-input model) leaves
    # the figure out, so that a row on it fails rather than reads a guess.
    try:
        out_im3 = stage_im3_dbc(time, signals["out_input"], signals["load"])
    except spice.SimulationError as error:
        print(f"error: im3_out_dbc not measured: {error}", file=sys.stderr, flush=True)
        return
    out_tones = measure.tone_amplitudes(time, signals["out_input"], TONES_HZ, t_start=SETTLE_S)
    bench.report(out_input_low_ua=out_tones[0] * 1e6, out_input_high_ua=out_tones[1] * 1e6,
                 im3_out_dbc=out_im3)


if __name__ == "__main__":
    bench.main(twotone)
