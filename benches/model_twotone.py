"""Long two-tone record of the model filter, against the transistors' short one."""

from smidge import bench, measure, spice

from benches import model, twotone

LONG_RECORD_S = 200e-6
STEP_S = 2e-9
RECORD = "im3.csv"


def model_record(corner, osdi, parameters, law, record_s):
    """Time and differential output current of the model filter with both tones at the input."""
    sources = []
    for side, phase in (("p", 0), ("n", 180)):
        for index, freq in enumerate(twotone.TONES_HZ):
            sources.append(f"i{side}{index} 0 {side}_g dc 0 "
                           f"sin(0 {twotone.TONE_AMPS / 2:.6g} {freq:.6g} 0 0 {phase})")
    control = "\n".join([
        f"tran {STEP_S:g} {record_s:g} 0 {STEP_S:g}",
        "let out = i(voutp) - i(voutn)",
        "wrdata tran.txt out"])
    deck = model.model_deck("Model filter two tones", osdi, parameters, law, corner.temp,
                            "\n".join(sources), control)
    folder, _ = corner.run_deck(deck)
    table = spice.read_wrdata(folder / "tran.txt", ["out"])
    return table[:, 0], table[:, 1]


def model_twotone(corner):
    osdi = model.compile_model(corner.folder)
    code = bench.search(corner)

    # the transistors' record, as the two-tone bench takes it
    volts, _ = twotone.drive_volts(corner, code)
    time, signals = twotone.record(corner, code, volts)
    transistors = measure.im3_dbc(time, signals["load"], *twotone.TONES_HZ, t_start=twotone.SETTLE_S)
    upper = measure.im3_dbc(time, signals["upper"], *twotone.TONES_HZ, t_start=twotone.SETTLE_S)

    # the model's short and long records at the same code
    parameters, law, _ = model.fitted(corner, code, corner.temp, corner.vdd)
    figures = {}
    for name, record_s in (("short", twotone.RECORD_S), ("long", LONG_RECORD_S)):
        time, out = model_record(corner, osdi, parameters, law, record_s)
        figures[name] = measure.im3_dbc(time, out, *twotone.TONES_HZ, t_start=twotone.SETTLE_S)
        tones = measure.tone_amplitudes(time, out, twotone.TONES_HZ, t_start=twotone.SETTLE_S)
        print(f"model two tones: {record_s * 1e6:g} us record, tones {tones[0] * 1e6:.3f} and "
              f"{tones[1] * 1e6:.3f} uA at the output, IM3 {figures[name]:.2f} dBc", flush=True)
    # keep the figures for make model-twotone's record
    (corner.folder / RECORD).write_text(
        "code,model_long_dbc,model_short_dbc,transistor_dbc\n"
        f"{code},{figures['long']:.2f},{figures['short']:.2f},{transistors:.2f}\n")
    bench.report(im3_dbc=figures["long"], im3_short_dbc=figures["short"],
                 transistor_im3_dbc=transistors, transistor_im3_upper_dbc=upper,
                 im3_difference_db=figures["long"] - transistors, trim_code=code)


if __name__ == "__main__":
    bench.main(model_twotone)
