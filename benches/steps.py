"""Centre at every trim code, and the largest step between codes."""

from smidge import bench


def steps(corner):
    centres = []
    for code in range(bench.CODES):
        centres.append(bench.centre_hz(corner, code, corner.temp, corner.vdd))
        print(f"trim steps: code {code} gives {centres[-1] / 1e6:.4f} MHz", flush=True)

    # the step into each code, against the centre it leaves
    percents = [100 * (high / low - 1) for low, high in zip(centres, centres[1:])]
    for code, percent in enumerate(percents, start=1):
        print(f"trim steps: code {code - 1} to {code} moves {percent:+.2f} %", flush=True)
    if min(percents) <= 0:
        raise ValueError("the centre does not rise with every code")
    bench.report(largest_step_pct=max(percents), low_step_pct=max(percents[:3]),
                 lowest_mhz=centres[0] / 1e6, highest_mhz=centres[-1] / 1e6)


if __name__ == "__main__":
    bench.main(steps)
