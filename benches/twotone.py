"""Two-tone intermodulation of the filter and its transconductor."""

import numpy as np

from smidge import bench, measure, spice

TONES_HZ = (2.8e6, 3.2e6)
TONE_AMPS = 5e-6
SETTLE_S = 5e-6
RECORD_S = 25e-6
RECORDED = ("load", "lower", "upper", "sensed")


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


def record(corner, code, volts):
    """Time and the RECORDED signals of a two-tone transient with the given mixer amplitudes."""
    stimulus = bench.mixer(tones=list(zip(TONES_HZ, volts))) + "\n" + bench.injection(0)
    control = "\n".join([
        f"tran 2n {RECORD_S:g} 0 2n",
        "let load = v(outp) - v(outn)",
        "let lower = v(xdut.lp) - v(xdut.ln)",
        "let upper = v(xdut.hp) - v(xdut.hn)",
        f"let sensed = {bench.SENSED}",
        "wrdata tran.txt " + " ".join(RECORDED)])
    folder, _ = corner.run("Filter two tones", code, corner.temp, corner.vdd, stimulus, control,
                           sensed=True)
    table = spice.read_wrdata(folder / "tran.txt", list(RECORDED))
    return table[:, 0], {name: table[:, index + 1] for index, name in enumerate(RECORDED)}


def twotone(corner):
    code = bench.search(corner)
    volts, delivered = drive_volts(corner, code)
    bench.report(drive_low_mv=volts[0] * 1e3, drive_high_mv=volts[1] * 1e3,
                 gm_low_us=delivered[0] * 1e6, gm_high_us=delivered[1] * 1e6)

    # measure after the first SETTLE_S, at the load, both sections and the transconductor
    time, signals = record(corner, code, volts)
    tones = measure.tone_amplitudes(time, signals["sensed"], TONES_HZ, t_start=SETTLE_S)
    products = {name: measure.im3_dbc(time, signals[name], *TONES_HZ, t_start=SETTLE_S)
                for name in RECORDED}
    bench.report(sensed_low_ua=tones[0] * 1e6, sensed_high_ua=tones[1] * 1e6,
                 im3_dbc=products["load"], im3_lower_node_dbc=products["lower"],
                 im3_upper_node_dbc=products["upper"], im3_gm_dbc=products["sensed"],
                 trim_code=code)


if __name__ == "__main__":
    bench.main(twotone)
