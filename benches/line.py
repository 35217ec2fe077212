"""Device data of both biquad halves for the line model."""

import json
import re

import numpy as np

from smidge import bench, spice

# nets of the positive half that the model solves, by schematic path; everything else is AC ground
BLOCKS = {"biquad_lo": "xdut.xlo", "biquad_hi": "xdut.xhi"}
HALVES = tuple(f"{prefix}.xp." for prefix in BLOCKS.values())
PORTS = ("xdut.gp", "xdut.lp", "xdut.hp")
HELD = ("gp", "gn", "hp", "hn")

PARAMS = ("gm", "gds", "gmbs", "gbd", "gbs", "id", "vgs", "vds", "vbs", "vdsat", "nrs", "nrd",
          "cgg", "cgd", "cgs", "cgb", "cdg", "cdd", "cds", "cdb", "csg", "csd", "css", "csb",
          "cbg", "cbd", "cbs", "cbb", "capbd", "capbs", "cgso", "cgdo", "cgbo")
SIZES = ("w", "l", "nf", "ad", "as", "pd", "ps")

AC_SWEEP = "ac lin 141 1e6 8e6"
BOUNDARY_SWEEP = "ac dec 40 50k 20Meg"
TONES_HZ = (2.8e6, 3.2e6)
TONE_AMPS = 5e-6
TONE_SCALES = (1, 0.25)
RECORD_S = 25e-6
SWEEP_V = 0.02
SWEEP_STEP_V = 0.002
NOISE_SWEEP = "lin 5 2.16e6 4.16e6"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def value(text, scope):
    """A netlist number, {expression} or parameter name in scope."""
    text = text.strip("{}'")
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text, re.I)
    if match:
        return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)
    return float(eval(text, {"__builtins__": {}}, dict(scope)))


def cells(text):
    """Subcircuits by name, each with its ports, default parameters and lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = {}
    current = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = found[words[1].lower()] = {
                "ports": [word.lower() for word in words[2:] if "=" not in word],
                "defaults": [word.split("=", 1) for word in words[2:] if "=" in word],
                "body": []}
        elif head == ".ends":
            current = None
        elif current is not None:
            current["body"].append(words)
    return found


def flatten(library, name, prefix, nets, scope, devices, capacitors):
    """Every MOS and capacitor below one instance, with top-level net names."""
    cell = library[name]
    local = dict(zip(cell["ports"], nets))
    for key, text in cell["defaults"]:
        scope.setdefault(key.lower(), value(text, scope))

    def net(word):
        word = word.lower()
        return local.get(word, "0" if word == "0" else f"{prefix}.{word}")

    for words in cell["body"]:
        path = f"{prefix}.{words[0].lower()}"
        plain = [word for word in words[1:] if "=" not in word]
        settings = {key.lower(): value(text, scope)
                    for key, text in (word.split("=", 1) for word in words[1:] if "=" in word)}
        if words[0][0].lower() == "c":
            capacitors.append({"path": path, "vector": f"@c.{path}[capacitance]",
                               "nets": [net(word) for word in plain[:2]], "mim": False})
            continue
        if words[0][0].lower() != "x":
            continue
        model = plain[-1].lower()
        terminals = [net(word) for word in plain[:-1]]
        if model in library:
            flatten(library, model, path, terminals, dict(settings), devices, capacitors)
        elif "fet" in model:
            devices.append({"path": path, "model": model, "nets": terminals, "units": scope.get("n"),
                            "fingers": 1, "sizes": {key: settings[key] for key in SIZES if key in settings}})
        elif "cap_mim" in model:
            capacitors.append({"path": path, "vector": f"@c.{path}.c1[capacitance]",
                               "nets": terminals, "mim": True})


def drawn(library, block):
    """Whether a block's subcircuit holds the kit's transistors itself, as an extraction does."""
    for words in library[block]["body"]:
        plain = [word for word in words[1:] if "=" not in word]
        if words[0][0].lower() == "x" and plain and "fet" in plain[-1].lower() and plain[-1].lower() not in library:
            return True
    return False


def regroup(corner, prefix, devices, capacitors, schematic_devices, schematic_capacitors):
    """A drawn block's devices and MIM units given back their schematic names.

    Each device of the positive half keeps one finger of the extraction, drawn the same way round,
    whose operating point stands for all its fingers (they share every net and size). The mirrored
    half draws its nfets the other way round, so its devices are only counted. Parasitic capacitors
    keep their own names. Returns the devices, the capacitors, and the owning pair of every finger
    of both halves, for the noise shares.
    """
    inside = prefix + "."
    nets = {net for item in schematic_devices + schematic_capacitors for net in item["nets"]}
    names = {corner.net(net): net for net in nets}

    def rename(net):
        if not net.startswith(inside):
            return net
        if net not in names:
            raise spice.SimulationError(f"extracted net {net} has no schematic name")
        return names[net]

    # fingers by schematic device, matched on model, gate, body and drain and source either way round
    wanted = {}
    for device in schematic_devices:
        drain, gate, source, body = device["nets"]
        key = (device["model"], gate, body, frozenset((drain, source)))
        if key in wanted:
            raise spice.SimulationError(f"{device['path']} and {wanted[key]['path']} share every net")
        wanted[key] = {**device, "instances": []}
    kept, owners = [], {}
    for device in devices:
        if not device["path"].startswith(inside):
            kept.append(device)
            continue
        drain, gate, source, body = (rename(net) for net in device["nets"])
        match = wanted.get((device["model"], gate, body, frozenset((drain, source))))
        if match is None:
            raise spice.SimulationError(f"extracted {device['path']} matches no schematic device")
        match["instances"].append((device, drain == match["nets"][0]))
        owners[device["path"]] = match["path"].rsplit(".", 1)[0]
    for match in wanted.values():
        fingers = len(match["instances"])
        if fingers != round(match["sizes"].get("nf", 1)):
            raise spice.SimulationError(f"{match['path']}: {fingers} extracted fingers, "
                                        f"{match['sizes'].get('nf', 1):g} in the schematic")

        # the model solves the positive half only, so only its devices need an operating point
        if not match["path"].startswith(HALVES):
            continue
        upright = [device for device, same_way in match["instances"] if same_way]
        if not upright:
            raise spice.SimulationError(f"{match['path']}: every extracted finger is drawn the other way round")
        kept.append({"path": match["path"], "model": match["model"], "nets": match["nets"],
                     "units": match["units"], "fingers": fingers, "sizes": upright[0]["sizes"],
                     "instance": upright[0]["path"]})

    # MIM units take the names of the schematic's units on the same nets, in order
    units = {}
    for cap in schematic_capacitors:
        units.setdefault(frozenset(cap["nets"]), []).append(cap["path"])
    found = []
    for cap in capacitors:
        if not cap["path"].startswith(inside):
            found.append(cap)
            continue
        nets = [rename(net) for net in cap["nets"]]
        path = cap["path"]
        if cap["mim"]:
            free = units.get(frozenset(nets), [])
            if free:
                path = free.pop(0)
            elif any(net.startswith(inside) for net in nets):
                raise spice.SimulationError(f"extracted MIM {cap['path']} matches no schematic unit")
        found.append({**cap, "path": path, "nets": nets})
    left = [path for paths in units.values() for path in paths]
    if left:
        raise spice.SimulationError(f"schematic MIM units without an extracted one: {', '.join(left)}")
    return kept, found, owners


def circuit(corner):
    """Devices and capacitors that touch the model's nets, named as in the schematic.

    A drawn block comes back from extraction flat, so its fingers and MIM units are matched to
    the schematic's, read from design/, and the simulator's names are kept for the vectors.
    """
    text = corner.netlist.read_text() + "\n" + bench.TOP.read_text()
    library = cells(text)
    devices, capacitors = [], []
    top = ["vdd", "0", "inp", "inn", "outp", "outn", "t0", "t1", "t2", "t3"]
    flatten(library, "smidge", "xdut", top, {}, devices, capacitors)
    extracted = [block for block in BLOCKS if drawn(library, block)]
    owners = {}
    if extracted:
        schematics = "\n".join((bench.ROOT / "design" / f"{block}.sp").read_text() for block in extracted)
        schematic_devices, schematic_capacitors = [], []
        flatten(cells(text + "\n" + schematics), "smidge", "xdut", top, {}, schematic_devices,
                schematic_capacitors)
        for block in extracted:
            prefix = BLOCKS[block]
            inside = prefix + "."
            devices, capacitors, found = regroup(
                corner, prefix, devices, capacitors,
                [device for device in schematic_devices if device["path"].startswith(inside)],
                [cap for cap in schematic_capacitors if cap["path"].startswith(inside) and cap["mim"]])
            owners.update(found)

    def signal(net):
        return net.startswith(HALVES) or net in PORTS

    devices = [device for device in devices if device["path"].startswith(tuple(h[:-1] for h in HALVES))]
    capacitors = [cap for cap in capacitors if any(signal(net) for net in cap["nets"])]
    nodes = sorted({net for device in devices for net in device["nets"] if signal(net)} |
                   {net for cap in capacitors for net in cap["nets"] if signal(net)})
    for device in devices:
        device["vector"] = f"@m.{device.pop('instance', device['path'])}.m{device['model']}"
    return nodes, devices, capacitors, extracted, owners


def mirror(net):
    """The negative half's name of a net."""
    for positive, negative in (("xdut.gp", "xdut.gn"), ("xdut.lp", "xdut.ln"), ("xdut.hp", "xdut.hn"),
                               ("cg_gate_p", "cg_gate_n")):
        if net == positive or net.endswith(positive):
            return net[: len(net) - len(positive)] + negative
    return net.replace(".xp.", ".xn.")


def operating_point(corner, code, nodes, devices, capacitors):
    """Device parameters, capacitor values and the AC response at every node."""
    # analyses first, since ngspice's notes on stderr would break the echoed lines
    lines = ["op", AC_SWEEP, "let load = v(outp) - v(outn)"]
    names = ["load"]
    for index, node in enumerate(nodes):
        lines.append(f"let n{index} = v({corner.net(node)})")
        names.append(f"n{index}")
    lines += ["wrdata ac.txt " + " ".join(names), "setplot op1"]
    for index, device in enumerate(devices):
        for name in PARAMS:
            lines += [f"let part = {device['vector']}[{name}]", f'echo "d{index}_{name} = $&part"']
    for index, cap in enumerate(capacitors):
        lines += [f"let part = {cap['vector']}", f'echo "c{index} = $&part"']
    for net in ("vl", "vgp") + HELD:
        lines += [f"let part = v(xdut.{net})", f'echo "{net} = $&part"']

    # sheet resistance of each device's model, for its source and drain resistors
    for index, device in enumerate(devices):
        lines += [f'echo "sheet d{index}"', f"showmod {device['vector'][1:]} : rsh"]
    folder, log = corner.run("Line model operating point", code, corner.temp, corner.vdd,
                             bench.mixer(0) + "\n" + bench.injection(), "\n".join(lines))

    wanted = [f"d{index}_{name}" for index in range(len(devices)) for name in PARAMS]
    wanted += [f"c{index}" for index in range(len(capacitors))] + ["vl", "vgp", *HELD]
    figures = spice.figures(log, wanted)
    sheets = dict(re.findall(r"^sheet (d\d+)\s*$.*?^\s*rsh\s+(\S+)", log, re.M | re.S))
    for index, device in enumerate(devices):
        device["op"] = {name: figures[f"d{index}_{name}"] for name in PARAMS}
        if f"d{index}" not in sheets:
            raise spice.SimulationError(f"no sheet resistance printed for {device['path']}")
        device["op"]["rsh"] = float(sheets[f"d{index}"])
    for index, cap in enumerate(capacitors):
        cap["farads"] = figures[f"c{index}"]
    table = spice.read_wrdata(folder / "ac.txt", names)
    return folder, figures, table


def two_tones(corner, code, nodes, scale):
    """Record of every node, differential, for two tones injected at the transconductor's output."""
    sources = []
    for side, sign in (("p", 1), ("n", -1)):
        for index, freq in enumerate(TONES_HZ):
            sources.append(f"it{side}{index} 0 xdut.g{side} dc 0 "
                           f"sin(0 {sign * scale * TONE_AMPS / 2:g} {freq:g})")
    lines = [f"tran 2n {RECORD_S:g} 0 2n"]
    names = ["load"]
    lines.append("let load = v(outp) - v(outn)")
    for index, node in enumerate(nodes):
        lines.append(f"let n{index} = v({corner.net(node)}) - v({corner.net(mirror(node))})")
        names.append(f"n{index}")
    lines.append("wrdata tran.txt " + " ".join(names))
    folder, _ = corner.run("Line model two tones", code, corner.temp, corner.vdd,
                           bench.mixer(0) + "\n" + "\n".join(sources), "\n".join(lines))
    return folder, spice.read_wrdata(folder / "tran.txt", names)


def replicas(corner, devices):
    """DC sweep and drain noise of each core device, alone at its own operating point."""
    core = [index for index, device in enumerate(devices) if device["units"]]
    lines = ["vdu du 0 dc 0 ac 1", "vdw dw 0 dc 0"]
    for index in core:
        device = devices[index]
        control = "g" if "nfet" in device["model"] else "b"

        # ngspice gives a pfet's terminal voltages with the sign of an nfet's
        sign = 1 if control == "g" else -1
        bias = {name: sign * device["op"][name] for name in ("vgs", "vds", "vbs")}
        sizes = " ".join(f"{key}={value:g}" for key, value in device["sizes"].items())
        gate_net = f"g{index}" if control == "g" else f"gf{index}"
        body_net = f"b{index}" if control == "b" else "0"
        lines += [f"x{index} d{index} {gate_net} 0 {body_net} {device['model']} {sizes}",
                  f"vd{index} d{index} dw dc {bias['vds']:.9g}",
                  f"vc{index} {'g' if control == 'g' else 'b'}{index} du dc "
                  f"{bias['vgs'] if control == 'g' else bias['vbs']:.9g}",
                  f"hn{index} p{index} 0 vd{index} 1"]
        if control == "b":
            lines.append(f"vg{index} gf{index} 0 dc {bias['vgs']:.9g}")
    control_lines = [f"dc vdu {-SWEEP_V:g} {SWEEP_V:g} {SWEEP_STEP_V:g} vdw {-SWEEP_V:g} {SWEEP_V:g} {SWEEP_STEP_V:g}",
                     "let du = v(du)", "let dw = v(dw)"]
    names = ["du", "dw"]
    for index in core:
        control_lines.append(f"let i{index} = -i(vd{index})")
        names.append(f"i{index}")
    control_lines.append("wrdata dc.txt " + " ".join(names))
    for index in core:
        control_lines += [f"noise v(p{index}) vdu {NOISE_SWEEP}", "setplot noise1",
                          f"wrdata noise{index}.txt onoise_spectrum", "destroy all"]
    folder, _ = corner.run_deck(corner.wrap("Line model device replicas", corner.temp, corner.vdd,
                                            "\n".join(lines), "\n".join(control_lines)))
    sweep = spice.read_wrdata(folder / "dc.txt", names)
    for column, index in enumerate(core):
        devices[index]["sweep_column"] = column
        spectrum = spice.read_wrdata(folder / f"noise{index}.txt", ["onoise_spectrum"])
        devices[index]["noise"] = {"freq": spectrum[:, 0].tolist(),
                                   "density": spectrum[:, 1].tolist()}
    return folder, sweep


def boundary(corner, code, levels):
    """Transconductor output and output stage input, each held at the filter's levels, for both modes."""
    lines = ["Xbias vdd 0 t0 t1 t2 t3 irail igm iout ishift bias",
             "Xrail vdd 0 vl vgp irail ishift rail",
             "Xgm vdd 0 inp inn gp gn igm gm",
             "Xout vdd 0 vl hp hn outp outn iout out",
             "vdd vdd 0 {vdd}",
             *(f"vt{bit} t{bit} 0 {level}" for bit, level in enumerate(bench.trim_levels(code))),
             f"vcm cm 0 {corner.mixer_common:g}",
             f"rmp cm inp {bench.MIXER_OHMS}",
             f"rmn cm inn {bench.MIXER_OHMS}"]
    for net in HELD:
        lines.append(f"vh{net} {net} 0 dc {levels[net]:.9g} ac 0.5")
    control = ["op", "set wr_singlescale"]
    names = []
    for mode, phase in (("dm", 180), ("cm", 0)):
        control += [f"alter vhgn acphase={phase}", f"alter vhhn acphase={phase}", BOUNDARY_SWEEP,
                    f"let gm_{mode} = -i(vhgp) / v(gp)", f"let out_{mode} = -i(vhhp) / v(hp)"]
        names += [f"gm_{mode}", f"out_{mode}"]
        if mode == "dm":
            control.append("let load_dm = (v(outp) - v(outn)) / (v(hp) - v(hn))")
            names.append("load_dm")
        control.append(f"wrdata boundary_{mode}.txt " + " ".join(names[-3 if mode == "dm" else -2:]))
    folder, _ = corner.run_deck(corner.wrap("Line model boundary blocks", corner.temp, corner.vdd,
                                            "\n".join([f".include {corner.netlist}", *lines]),
                                            "\n".join(control)))
    return folder


def line(corner):
    code = bench.search(corner)
    nodes, devices, capacitors, extracted, owners = circuit(corner)
    print(f"line model: {len(nodes)} nodes, {len(devices)} devices, {len(capacitors)} capacitors, "
          f"{', '.join(extracted) or 'no block'} extracted", flush=True)

    ac_folder, levels, ac = operating_point(corner, code, nodes, devices, capacitors)
    boundary_folder = boundary(corner, code, levels)
    tran_folders = [two_tones(corner, code, nodes, scale)[0] for scale in TONE_SCALES]
    replica_folder, sweep = replicas(corner, devices)

    # check that each replica reproduces its device's transconductance
    worst = 0.0
    for device in devices:
        if "sweep_column" not in device:
            continue
        grid = np.abs(sweep[:, 2]) < 1e-9
        current = sweep[grid, 3 + device["sweep_column"]]
        slope = np.polyfit(sweep[grid, 1], current, 3)[-2]
        wanted = device["op"]["gm" if "nfet" in device["model"] else "gmbs"]
        worst = max(worst, abs(slope / wanted - 1))
    print(f"line model: replica slopes within {100 * worst:.3f} % of the devices' own", flush=True)

    data = {"corner": corner.name, "code": code, "temp": corner.temp, "vdd": corner.vdd,
            "extracted": extracted, "owners": owners,
            "vl": levels["vl"], "vgp": levels["vgp"], "nodes": nodes, "devices": devices, "capacitors": capacitors,
            "tones_hz": TONES_HZ, "tone_amps": TONE_AMPS,
            "ac": str(ac_folder / "ac.txt"), "tran": {str(scale): str(folder / "tran.txt") for scale, folder in zip(TONE_SCALES, tran_folders)},
            "sweep": str(replica_folder / "dc.txt"),
            "boundary": [str(boundary_folder / f"boundary_{mode}.txt") for mode in ("dm", "cm")]}
    (corner.folder / "line.json").write_text(json.dumps(data, indent=1))
    bench.report(trim_code=code, nodes=len(nodes), devices=len(devices),
                 replica_slope_error_pct=100 * worst)


if __name__ == "__main__":
    bench.main(line)
