"""Passband ripple, width and stopband."""

from smidge import bench, measure
from smidge.reference import CENTRE_HZ

# the chain peaks near 0 dB, so a peak this far down is a filter that is not running
DEAD_DB = -10


def response(corner):
    code = bench.search(corner)
    freq, h = bench.ac_response(corner, code, corner.temp, corner.vdd, sweep=bench.STOPBAND_SWEEP)
    gain = measure.db(h)
    if max(gain) < DEAD_DB:
        raise ValueError(f"the response peaks at {max(gain):.1f} dB, so the filter is not running")

    # judge the passband scaled to the measured centre
    centre = measure.centre(freq, gain)
    bench.report(
        ripple_db=measure.ripple_between_maxima(freq, gain, centre),
        band_ripple_db=measure.ripple(freq, gain, centre),
        fixed_band_ripple_db=measure.ripple(freq, gain, CENTRE_HZ),
        passband_maxima=measure.passband_maxima(freq, gain, centre),
        width_mhz=measure.width(freq, gain) / 1e6,
        atten_9mhz_db=measure.attenuation(freq, gain, 9e6),
        atten_30mhz_db=measure.attenuation(freq, gain, 30e6),
        stopband_db=measure.stopband(freq, gain),
        gain_db=max(gain),
        trim_code=code)


if __name__ == "__main__":
    bench.main(response)
