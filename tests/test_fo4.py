import pytest

from ovmargin.timing import fo4


def record(window, delay, v_mid=1.8, v_end=0.0):
    return f"POINT w{window:.0e} {delay:.4e} {delay:.4e} -3.7e-15 {v_mid} {v_end}\n"


def test_narrowest_settled_window_wins_in_either_order():
    lines = [record(1e-10, 8e-11, v_mid=1.2), record(1e-9, 6e-11), record(1e-8, 6.1e-11)]
    for text in ("".join(lines), "".join(reversed(lines))):
        result = fo4.read_fo4(text, 1.8)
        assert result["window"] == 1e-9
        assert result["delay"] == pytest.approx(6e-11)
        assert result["input_capacitance"] == pytest.approx(3.7e-15 / 1.8)


def test_settle_limit_and_window_share():
    # 2% of VDD is the settle limit, a tenth of the window the delay limit
    assert fo4.read_fo4(record(1e-9, 6e-11, v_mid=1.8 * 0.981), 1.8)["window"] == 1e-9
    with pytest.raises(fo4.Fo4Error):
        fo4.read_fo4(record(1e-9, 6e-11, v_mid=1.8 * 0.979), 1.8)
    with pytest.raises(fo4.Fo4Error):
        fo4.read_fo4(record(1e-9, 6e-11, v_end=1.8 * 0.021), 1.8)
    with pytest.raises(fo4.Fo4Error):
        fo4.read_fo4(record(1e-9, 1.01e-10), 1.8)


def test_missing_or_garbled_output_fails():
    with pytest.raises(fo4.Fo4Error):
        fo4.read_fo4("", 1.8)
    with pytest.raises(fo4.Fo4Error):
        fo4.read_fo4("POINT w1e-09 6e-11 6e-11 -3.7e-15 1.8\n", 1.8)
