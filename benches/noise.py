"""Dynamic range from the output noise in the passband."""

import numpy as np

from smidge import bench, measure, spice

BAND_HZ = (2.16e6, 4.16e6)
TONE_AMPS = 10e-6
TONE_HZ = 3e6
SHARES_SHOWN = 12

# every noise1 vector, and the power density (V^2/Hz) by owner kept from it
DEVICES = "noise_devices.txt"
OWNERS = "noise_owners.txt"


def signal_peak(corner, code):
    """Load voltage of a TONE_AMPS-peak differential tone injected at the transconductor's output."""
    freq, per_amp = bench.ac_response(corner, code, corner.temp, corner.vdd, drive="current")
    return TONE_AMPS * float(np.interp(TONE_HZ, freq, np.abs(per_amp)))


def keep_owner_spectra(folder):
    """Sum the device spectra of a noise run by owner into OWNERS, and delete the device file.

    The device file holds every generator of every device, about 24 MB a run.
    """
    freq, power, _ = spice.noise_spectra(folder / DEVICES)
    owners = sorted(power)
    rows = [" ".join(["frequency"] + owners)]
    rows += [" ".join(f"{value:.9e}" for value in [f] + [power[owner][index] for owner in owners])
             for index, f in enumerate(freq)]
    (folder / OWNERS).write_text("\n".join(rows) + "\n")
    (folder / DEVICES).unlink()


def noise(corner):
    code = bench.search(corner)
    signal = signal_peak(corner, code)

    # output noise over the passband, with every device's share
    control = "\n".join([
        "op",
        f"noise v(outp, outn) vmp lin 201 {BAND_HZ[0]:g} {BAND_HZ[1]:g} 1",
        "setplot noise1",
        "wrdata noise.txt onoise_spectrum",
        "set wr_singlescale",
        f"wrdata {DEVICES} all",
        "setplot noise2",
        "print all"])
    folder, log = corner.run("Filter noise", code, corner.temp, corner.vdd,
                             bench.mixer() + "\n" + bench.injection(0), control)
    table = spice.read_wrdata(folder / "noise.txt", ["onoise_spectrum"])
    rms = measure.integrated_noise(table[:, 0], table[:, 1], *BAND_HZ)
    keep_owner_spectra(folder)

    power, unread = spice.noise_shares(log)
    if not power:
        raise spice.SimulationError("the noise run printed no per-device totals")
    for owner in unread:
        print(f"noise share: {owner} gave no total (NaN); its spectrum is in the band figure", flush=True)
    total = sum(power.values())
    for owner, value in sorted(power.items(), key=lambda item: -item[1])[:SHARES_SHOWN]:
        print(f"noise share: {owner} {100 * value / total:.1f} %", flush=True)

    bench.report(dr_db=measure.dynamic_range_db(signal, rms), noise_uv=rms * 1e6,
                 signal_mv=signal * 1e3, trim_code=code)


if __name__ == "__main__":
    bench.main(noise)
