"""Response with the b and c ratios of one section moved by 1 %."""

import re

from smidge import bench, measure

SECTIONS = ("biquad_lo", "biquad_hi")

# b is XOB against the Y1 pair, and XOC carries c with XO12 and the Z mirror
RATIOS = {"b": "XOB", "c": "XOC"}
STEPS = {"up": 1.01, "down": 0.99}


def scaled_pair(text):
    """The netlist's bdpair as bdpair_scaled, every width and junction area multiplied by k."""
    found = re.search(r"^\.subckt bdpair\b.*?^\.ends bdpair\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise ValueError("no bdpair subcircuit in the netlist")
    block = found.group(0)
    block = re.sub(r"\bbdpair\b", "bdpair_scaled", block)
    block = re.sub(r"^(\.subckt bdpair_scaled [^\n]*)", r"\1 k=1", block, count=1, flags=re.IGNORECASE)
    block, count = re.subn(r"\b(w|ad|as)=\{([^}]*)\}", r"\1={k*(\2)}", block)
    if count == 0:
        raise ValueError("bdpair has no width written as an expression")
    return block


def with_ratio(text, section, instance, factor):
    """The netlist with one copy of one section's half scaled by factor."""
    pattern = re.compile(
        rf"(^\.subckt {section}_half\b(?:(?!^\.ends\b).)*?^{instance} [^\n]*?)\bbdpair\b([^\n]*)",
        re.MULTILINE | re.DOTALL | re.IGNORECASE)
    text, count = pattern.subn(rf"\g<1>bdpair_scaled\g<2> k={factor:g}", text)
    if count != 1:
        raise ValueError(f"{section} {instance}: copy not found")
    return text + "\n" + scaled_pair(text) + "\n"


def shape(freq, h):
    gain = measure.db(h)
    centre = measure.centre(freq, gain)
    maxima = measure.passband_maxima(freq, gain, centre)
    figures = dict(centre_mhz=centre / 1e6, width_mhz=measure.width(freq, gain) / 1e6,
                   band_ripple_db=measure.ripple(freq, gain, centre), maxima=maxima)
    if maxima >= 2:
        figures["ripple_db"] = measure.ripple_between_maxima(freq, gain, centre)
    return figures


def ratio(corner):
    code = bench.search(corner)
    text = corner.netlist.read_text()
    nominal = corner.netlist
    figures = {f"nominal_{name}": value
               for name, value in shape(*bench.ac_response(corner, code, corner.temp, corner.vdd)).items()}
    missing = []

    # move each ratio of each section alone, at the nominal trim code
    for section in SECTIONS:
        for label, instance in RATIOS.items():
            for step, factor in STEPS.items():
                name = f"{section[7:]}_{label}_{step}"
                netlist = (corner.folder / f"netlist_{name}.spice").resolve()
                netlist.write_text(with_ratio(text, section, instance, factor))
                corner.netlist = netlist
                result = shape(*bench.ac_response(corner, code, corner.temp, corner.vdd))
                corner.netlist = nominal
                print(f"ratio: {section} {label} x{factor:g} gives {result['maxima']} maxima, centre "
                      f"{result['centre_mhz']:.4f} MHz", flush=True)
                if "ripple_db" not in result:
                    missing.append(name)
                figures.update({f"{name}_{key}": value for key, value in result.items()})

    figures["trim_code"] = code
    bench.report(**figures)
    if missing:
        raise ValueError("fewer than two passband maxima in " + ", ".join(missing))


if __name__ == "__main__":
    bench.main(ratio)
