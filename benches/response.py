"""Passband ripple, width and stopband."""

from smidge import bench, measure
from smidge.reference import CENTRE_HZ


def response(corner):
    code = bench.search(corner)
    freq, h = bench.ac_response(corner, code, corner.temp, corner.vdd)
    gain = measure.db(h)

    # judge the passband scaled to the measured centre
    centre = measure.centre(freq, gain)
    bench.report(
        ripple_db=measure.ripple_between_maxima(freq, gain, centre),
        band_ripple_db=measure.ripple(freq, gain, centre),
        fixed_band_ripple_db=measure.ripple(freq, gain, CENTRE_HZ),
        passband_maxima=measure.passband_maxima(freq, gain, centre),
        width_mhz=measure.width(freq, gain) / 1e6,
        atten_9mhz_db=measure.attenuation(freq, gain, 9e6),
        gain_db=max(gain),
        trim_code=code)


if __name__ == "__main__":
    bench.main(response)
