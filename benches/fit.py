"""MIM fit of both sections to a Chebyshev response."""

import math
import re

import numpy as np

from smidge import bench, measure, reference

# the unit side of C1 and C2 in each section, as written on its differentiator lines
CAPACITORS = [("biquad_lo", "XD1"), ("biquad_lo", "XD2"), ("biquad_hi", "XD1"), ("biquad_hi", "XD2")]

# in a drawn section, the units of each MIM are found by the net of their top plate, in each half
TOP_PLATE_NETS = {"XD1": "y1", "XD2": "y2"}
UNITS = 4
FIT_HZ = np.geomspace(1.5e6, 6e6, 41)
ITERATIONS = 6
PERTURBATION = 0.01
LARGEST_STEP = 0.1
GOOD_ENOUGH_DB = 0.005
# Aim 0.25 dB under the reference's ripple, so that the mismatch samples at slow_cold stay under 2 dB.
FIT_RIPPLE_DB = 0.75
HALVINGS = 4


def side_pattern(section, instance):
    """The side= entry of one differentiator line inside a section's half, never past its .ends."""
    return re.compile(
        rf"(^\.subckt {section}_half\b(?:(?!^\.ends\b).)*?^{instance} [^\n]*?\bside=)([0-9.eE+-]+)",
        re.MULTILINE | re.DOTALL | re.IGNORECASE)


def extracted_units(text, section, instance):
    """Line spans and sides of the drawn units of one MIM, or none when the section is a schematic."""
    block = re.search(rf"^\.subckt {section}\b.*?^\.ends\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not block or re.search(rf"^\.subckt {section}_half\b", text, re.MULTILINE | re.IGNORECASE):
        return []
    found = []
    line = re.compile(rf"^X\S+ x[pn]_{TOP_PLATE_NETS[instance]} \S+ sky130_fd_pr__cap_mim_m3_1 "
                      rf"l=([0-9.eE+-]+) w=([0-9.eE+-]+)", re.MULTILINE | re.IGNORECASE)
    for match in line.finditer(text, block.start(), block.end()):
        found.append((match.span(1), match.span(2), float(match.group(1)), float(match.group(2))))
    return found


def read_sides(text):
    sides = []
    for section, instance in CAPACITORS:
        units = extracted_units(text, section, instance)
        if units:
            # a drawn MIM is its four square units in each half
            values = {value for _, _, length, width in units for value in (length, width)}
            if len(units) != 2 * UNITS or len(values) != 1:
                raise ValueError(f"{section} {instance}: expected {2 * UNITS} equal square units, "
                                 f"found {len(units)} of sides {sorted(values)}")
            sides.append(values.pop())
            continue
        found = side_pattern(section, instance).findall(text)
        if len(found) != 1:
            raise ValueError(f"{section} {instance}: expected one side= entry, found {len(found)}")
        sides.append(float(found[0][1]))
    return np.array(sides)


def with_sides(text, sides):
    for (section, instance), side in zip(CAPACITORS, sides):
        units = extracted_units(text, section, instance)
        if units:
            # rewrite from the end, so that earlier spans keep their places
            for length_span, width_span, _, _ in reversed(units):
                for start, end in (width_span, length_span):
                    text = text[:start] + f"{side:.4f}" + text[end:]
            continue
        text, count = side_pattern(section, instance).subn(rf"\g<1>{side:.4f}", text)
        if count != 1:
            raise ValueError(f"{section} {instance}: side= entry not replaced")
    return text


def misfit(corner, text, sides, label):
    """Gain in dB against the fit target over the fit band, less its mean, and the response."""
    netlist = corner.folder / f"netlist_{label}.spice"
    netlist.write_text(with_sides(text, sides))
    corner.netlist = netlist
    freq, h = bench.ac_response(corner, bench.DEFAULT_CODE, bench.SEARCH_TEMP, bench.SEARCH_VDD)
    gain = measure.db(h)
    target = measure.db(reference.response(FIT_HZ, ripple_db=FIT_RIPPLE_DB))
    difference = np.interp(np.log(FIT_HZ), np.log(freq), gain) - target
    return difference - difference.mean(), freq, gain


def fit(corner):
    text = corner.netlist.read_text()
    sides = read_sides(text)
    print("fit: starting sides " + ", ".join(f"{side:.4f}" for side in sides), flush=True)
    residual, freq, gain = misfit(corner, text, sides, "start")
    rms = math.sqrt(np.mean(residual**2))
    print(f"fit: misfit {rms:.4f} dB rms, centre {measure.centre(freq, gain) / 1e6:.4f} MHz", flush=True)

    # fit the log of each side by Gauss-Newton, halving a step that does not improve
    for iteration in range(ITERATIONS):
        if rms < GOOD_ENOUGH_DB:
            break
        jacobian = np.empty((FIT_HZ.size, sides.size))
        for column in range(sides.size):
            moved = sides.copy()
            moved[column] *= math.exp(PERTURBATION)
            shifted, _, _ = misfit(corner, text, moved, f"{iteration}_{column}")
            jacobian[:, column] = (shifted - residual) / PERTURBATION
        step, *_ = np.linalg.lstsq(jacobian, -residual, rcond=None)
        step = np.clip(step, -LARGEST_STEP, LARGEST_STEP)
        for halving in range(HALVINGS):
            trial = sides * np.exp(step / 2**halving)
            trial_residual, trial_freq, trial_gain = misfit(corner, text, trial, f"{iteration}_step{halving}")
            trial_rms = math.sqrt(np.mean(trial_residual**2))
            if trial_rms < rms:
                break
        else:
            print(f"fit: iteration {iteration} found no better step", flush=True)
            break
        sides, residual, freq, gain, rms = trial, trial_residual, trial_freq, trial_gain, trial_rms
        print(f"fit: iteration {iteration} misfit {rms:.4f} dB rms, centre "
              f"{measure.centre(freq, gain) / 1e6:.4f} MHz, sides "
              + ", ".join(f"{side:.4f}" for side in sides), flush=True)

    # report the best sides and their response
    centre = measure.centre(freq, gain)
    figures = {f"{section[7:]}_{instance.lower()}_side_um": side
               for (section, instance), side in zip(CAPACITORS, sides)}
    bench.report(misfit_db=rms, f0_mhz=centre / 1e6,
                 ripple_db=measure.ripple(freq, gain, centre),
                 atten_9mhz_db=measure.attenuation(freq, gain, 9e6),
                 gain_db=max(gain), **figures)


if __name__ == "__main__":
    bench.main(fit)
