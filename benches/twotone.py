"""Two-tone intermodulation at the load."""

import numpy as np

from smidge import bench, measure, spice

TONES_HZ = (2.8e6, 3.2e6)
TONE_AMPS = 5e-6
SETTLE_S = 5e-6
RECORD_S = 25e-6


def drive_volts(corner, code):
    """Mixer amplitude per tone that puts 5 uA peak at the transconductor's output."""
    freq, per_volt = bench.ac_response(corner, code, corner.temp, corner.vdd)
    _, per_amp = bench.ac_response(corner, code, corner.temp, corner.vdd, drive="current")
    transconductance = np.abs(per_volt / per_amp)
    return [TONE_AMPS / np.interp(tone, freq, transconductance) for tone in TONES_HZ]


def twotone(corner):
    code = bench.search(corner)
    volts = drive_volts(corner, code)
    print("mixer drive per tone: " + ", ".join(f"{volt * 1e3:.2f} mV" for volt in volts), flush=True)

    # run the record and keep the load and both section outputs
    stimulus = bench.mixer(tones=list(zip(TONES_HZ, volts))) + "\n" + bench.injection(0)
    control = "\n".join([
        f"tran 2n {RECORD_S:g} 0 2n",
        "let load = v(outp) - v(outn)",
        "let lower = v(xdut.lp) - v(xdut.ln)",
        "let upper = v(xdut.hp) - v(xdut.hn)",
        "wrdata tran.txt load lower upper"])
    folder, _ = corner.run("Filter two tones", code, corner.temp, corner.vdd, stimulus, control)
    table = spice.read_wrdata(folder / "tran.txt", ["load", "lower", "upper"])
    time = table[:, 0]

    products = [measure.im3_dbc(time, table[:, column], *TONES_HZ, t_start=SETTLE_S)
                for column in (1, 2, 3)]
    bench.report(im3_dbc=products[0], im3_lower_node_dbc=products[1],
                 im3_upper_node_dbc=products[2], trim_code=code)


if __name__ == "__main__":
    bench.main(twotone)
