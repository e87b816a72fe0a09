import pytest



@pytest.fixture
def trim_plot(doc_script):
    return doc_script("trim_plot")


def sweep_file(tmp_path, skip=(), extra=""):
    rows = ["range,code,fc_khz"]
    for band, start in (("1m", 900.0), ("250k", 200.0)):
        rows += [f"{band},{code},{start * (1 + 0.01 * code):g}"
                 for code in range(32) if (band, code) not in skip]
    path = tmp_path / "sweep.csv"
    path.write_text("\n".join(rows) + "\n" + extra)
    return path


def test_sweep_is_read_by_code(tmp_path, trim_plot):
    cutoffs = trim_plot.read_sweep(sweep_file(tmp_path))
    assert cutoffs["1m"][0] == 900 and cutoffs["1m"][31] == pytest.approx(1179)
    assert cutoffs["250k"][16] == pytest.approx(232)


def test_steps_are_percent_of_the_lower_code(trim_plot):
    steps = trim_plot.steps_pct([100.0, 102.0, 101.0])
    assert steps == pytest.approx([2.0, -0.98039], rel=1e-4)


@pytest.mark.parametrize("skip, extra", [
    ((("250k", 7),), ""),
    ((), "1m,40,1000\n"),
    ((), "1m,3,fast\n"),
    ((), "10m,3,1000\n"),
])
def test_incomplete_or_garbled_sweep_fails(tmp_path, skip, extra, trim_plot):
    module = trim_plot
    with pytest.raises(module.PlotError):
        module.read_sweep(sweep_file(tmp_path, skip, extra))


def test_record_names_a_falling_cutoff(tmp_path, trim_plot):
    module = trim_plot
    rising = module.read_sweep(sweep_file(tmp_path))
    sweeps = {corner: rising for corner in module.CORNERS}
    assert "rises with every code" in module.record(sweeps, "run", "x.png")

    falling = {band: list(values) for band, values in rising.items()}
    falling["250k"][17] = falling["250k"][15]
    sweeps["ff_hot"] = falling
    text = module.record(sweeps, "run", "x.png")
    assert "does not rise with every code at ff_hot (250 kHz range)" in text


def test_plot_is_small(tmp_path, trim_plot):
    module = trim_plot
    cutoffs = module.read_sweep(sweep_file(tmp_path))
    path = tmp_path / "trim.png"
    module.plot({corner: cutoffs for corner in module.CORNERS}, path)
    assert 0 < path.stat().st_size < 70 * 1024
