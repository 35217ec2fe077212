"""Centre frequency after trim, and untrimmed."""

from smidge import bench


def centre(corner):
    code = bench.search(corner)

    # measure at the corner's supply and temperature
    trimmed = bench.centre_hz(corner, code, corner.temp, corner.vdd)
    untrimmed = bench.centre_hz(corner, bench.DEFAULT_CODE, corner.temp, corner.vdd)
    bench.report(f0_mhz=trimmed / 1e6, f0_untrimmed_mhz=untrimmed / 1e6, trim_code=code)


if __name__ == "__main__":
    bench.main(centre)
