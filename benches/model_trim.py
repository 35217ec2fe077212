"""Model filter's centre at every trim code, against the transistors."""

from smidge import bench, measure

from benches import model

RECORD = "centres.csv"


def model_trim(corner):
    osdi = model.compile_model(corner.folder)
    modelled, measured = [], []
    for code in range(bench.CODES):
        parameters, law, _ = model.fitted(corner, code, corner.temp, corner.vdd)
        freq, h = model.model_response(corner, osdi, parameters, law, corner.temp)
        modelled.append(measure.centre(freq, measure.db(h)))
        measured.append(bench.centre_hz(corner, code, corner.temp, corner.vdd))
        print(f"model trim: code {code} model {modelled[-1] / 1e6:.4f} MHz transistors "
              f"{measured[-1] / 1e6:.4f} MHz", flush=True)

    # keep the sweep for make model-trim's record
    rows = ["code,model_mhz,transistor_mhz"]
    rows += [f"{code},{ours / 1e6:.5f},{theirs / 1e6:.5f}"
             for code, (ours, theirs) in enumerate(zip(modelled, measured))]
    (corner.folder / RECORD).write_text("\n".join(rows) + "\n")

    # the step into each code, and the model's error at each
    steps = [100 * (high / low - 1) for low, high in zip(modelled, modelled[1:])]
    errors = [100 * abs(ours / theirs - 1) for ours, theirs in zip(modelled, measured)]
    if min(steps) <= 0:
        raise ValueError("the model's centre does not rise with every code")
    bench.report(largest_step_pct=max(steps), lowest_mhz=modelled[0] / 1e6,
                 highest_mhz=modelled[-1] / 1e6, largest_error_pct=max(errors))


if __name__ == "__main__":
    bench.main(model_trim)
