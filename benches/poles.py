"""Natural frequencies of both biquad halves from their node admittances."""

import numpy as np
from scipy import linalg

from smidge import bench, spice

SECTIONS = ("xlo", "xhi")
NODES = ("x1", "y1", "x2", "y2", "z")
PROBE_HZ = 1e6
# The reduced matrix is G + sC only where the devices' body and gate networks are
# quasi-static, so roots above this are printed but not judged; the step runs of
# the stability bench cover them.
TRUSTED_HZ = 10e6


def node_names(section):
    # x1 of each section is the port that feeds it
    port = {"xlo": "gp", "xhi": "lp"}[section]
    return [f"xdut.{port}" if node == "x1" else f"xdut.{section}.xp.{node}" for node in NODES]


def admittance(corner, code, section):
    """Node admittance matrix of one half at PROBE_HZ, from one AC run per injected node."""
    nodes = node_names(section)
    sources = "\n".join(f"iprobe{index} 0 {node} dc 0 ac 0" for index, node in enumerate(nodes))
    steps = []
    for index in range(len(nodes)):
        steps += [f"alter iprobe{index} acmag=1", f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}"]
        for row, node in enumerate(nodes):
            steps += [f"let part = real(v({node}))", f'echo "z{index}_{row}_re = $&part"',
                      f"let part = imag(v({node}))", f'echo "z{index}_{row}_im = $&part"']
        steps.append(f"alter iprobe{index} acmag=0")
    _, log = corner.run(f"Biquad admittance {section}", code, corner.temp, corner.vdd,
                        bench.mixer(0) + "\n" + bench.injection(0) + "\n" + sources,
                        "\n".join(["op", *steps]))
    size = len(nodes)
    names = [f"z{index}_{row}_{part}" for index in range(size) for row in range(size) for part in ("re", "im")]
    parts = spice.figures(log, names)
    impedance = np.zeros((size, size), complex)
    for index in range(size):
        for row in range(size):
            impedance[row, index] = parts[f"z{index}_{row}_re"] + 1j * parts[f"z{index}_{row}_im"]
    return np.linalg.inv(impedance)


def poles(corner):
    code = bench.DEFAULT_CODE
    figures = {}
    worst = -np.inf
    for section in SECTIONS:
        matrix = admittance(corner, code, section)
        conductance = matrix.real
        capacitance = matrix.imag / (2 * np.pi * PROBE_HZ)
        roots = linalg.eigvals(-conductance, capacitance)
        roots = np.array(sorted(roots[np.isfinite(roots)], key=abs))
        for root in roots:
            label = "" if abs(root) < 2 * np.pi * TRUSTED_HZ else " (above the trusted range)"
            print(f"{section} pole: {root.real / 2 / np.pi / 1e6:.3f} "
                  f"{root.imag / 2 / np.pi / 1e6:+.3f}j MHz{label}", flush=True)
        trusted = roots[np.abs(roots) < 2 * np.pi * TRUSTED_HZ]
        if trusted.size == 0:
            raise ValueError(f"{section}: no root below {TRUSTED_HZ / 1e6:g} MHz")
        worst = max(worst, trusted.real.max() / 2 / np.pi / 1e6)

        # dominant pair against the reference section
        pair = trusted[np.argmax(np.abs(trusted.imag))]
        figures[f"{section[1:]}_f0_mhz"] = abs(pair) / 2 / np.pi / 1e6
        figures[f"{section[1:]}_q"] = abs(pair) / (-2 * pair.real)
    bench.report(rightmost_pole_mhz=worst, **figures, trim_code=code)


if __name__ == "__main__":
    bench.main(poles)
