"""Supply power at the trimmed code."""

from smidge import bench, spice

SETTLE_S = 10e-6
RECORD_S = 10e-6


def power(corner):
    code = bench.search(corner)

    # average the supply after the bias and rails have settled
    start, stop = SETTLE_S, SETTLE_S + RECORD_S
    control = "\n".join([
        f"tran 10n {stop:g}",
        f"meas tran isupply avg i(vdd) from={start:g} to={stop:g}",
        f"meas tran vsupply avg v(vdd) from={start:g} to={stop:g}",
        "let supply_ua = -isupply*1e6",
        "let supply_mw = -isupply*vsupply*1e3",
        'echo "supply_ua = $&supply_ua"',
        'echo "supply_mw = $&supply_mw"'])
    _, log = corner.run("Filter supply", code, corner.temp, corner.vdd,
                        bench.mixer(0) + "\n" + bench.injection(0), control)
    bench.report(**spice.figures(log, ["supply_ua", "supply_mw"]), trim_code=code)


if __name__ == "__main__":
    bench.main(power)
