"""Mixer to load gain at 3 MHz."""

from smidge import bench, measure


def chain(corner):
    code = bench.search(corner)
    freq, h = bench.ac_response(corner, code, corner.temp, corner.vdd)
    bench.report(gain_db=measure.gain_at(freq, measure.db(h), 3e6), trim_code=code)


if __name__ == "__main__":
    bench.main(chain)
