import pytest


HEADER = "range,amplitude_mv,source,thd_db\n"


@pytest.fixture
def plots(doc_script):
    return doc_script("plots")


def record(tmp_path, body, header=HEADER):
    path = tmp_path / "thd_amplitude.csv"
    path.write_text(header + body)
    return path


FULL = ("250k,300,model,-60\n1m,200,model,-58\n1m,100,model,-70\n250k,100,model,-75\n"
        "1m,100,extracted,-69\n250k,300,extracted,-59\n")


def test_groups_sorted_by_amplitude(tmp_path, plots):
    groups = plots.read_thd(record(tmp_path, FULL))
    amplitude, thd = groups[("1m", "model")]
    assert list(amplitude) == [100, 200] and list(thd) == [-70, -58]
    assert list(groups[("250k", "model")][0]) == [100, 300]


def test_plot_is_small(tmp_path, plots):
    image = plots.plot_thd(record(tmp_path, FULL), tmp_path)
    assert 0 < image.stat().st_size < 400 * 1024


@pytest.mark.parametrize("body, header, message", [
    (FULL, "range,amplitude,source,thd_db\n", "columns"),
    (FULL.replace("1m,100,extracted", "2m,100,extracted"), HEADER, "unknown range"),
    (FULL.replace("-69", "n/a"), HEADER, "not a number"),
    (FULL.replace("1m,100,extracted,-69\n", ""), HEADER, "no rows for 1m extracted"),
])
def test_garbled_record_fails(tmp_path, body, header, message, plots):
    module = plots
    with pytest.raises(module.PlotError, match=message):
        module.read_thd(record(tmp_path, body, header))


def test_missing_record_fails(tmp_path, plots):
    module = plots
    with pytest.raises(module.PlotError, match="does not exist"):
        module.read_thd(tmp_path / "thd_amplitude.csv")
