import numpy as np
import pytest

from sartools.waves import WaveError, crossings, mean_power, read_codes, read_table, sampled_deviation

SUPPLY = 1.2


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def code_waves(codes, period=200e-9):
    """Data bits that hold each code, and a valid pulse that ends 5 ns before the next code."""
    time = np.arange(0, period * len(codes), 0.1e-9)
    slot = np.minimum((time // period).astype(int), len(codes) - 1)
    within = time - slot * period
    columns = {"time": time, "v(valid)": np.where((within > period - 20e-9) & (within < period - 5e-9), SUPPLY, 0.0)}
    for bit in range(9, -1, -1):
        columns[f"v(d{bit})"] = SUPPLY * ((np.array(codes)[slot] >> bit) & 1)
    return columns


BITS = [f"v(d{bit})" for bit in range(9, -1, -1)]


def test_codes_read_in_order(tmp_path):
    codes = [0, 1023, 512, 511, 341, 682]
    write_table(tmp_path / "codes.dat", code_waves(codes))
    table = read_table(tmp_path / "codes.dat")
    found, ends = read_codes(table, BITS, "v(valid)", SUPPLY)
    assert list(found) == codes
    assert np.all(np.diff(ends) > 0)


def test_undecided_bit_fails(tmp_path):
    columns = code_waves([5, 6])
    columns["v(d3)"] = np.full_like(columns["time"], SUPPLY / 2)
    write_table(tmp_path / "codes.dat", columns)
    with pytest.raises(WaveError, match="undecided"):
        read_codes(read_table(tmp_path / "codes.dat"), BITS, "v(valid)", SUPPLY)


def test_missing_valid_pulse_fails(tmp_path):
    columns = code_waves([5])
    columns["v(valid)"] = np.zeros_like(columns["time"])
    write_table(tmp_path / "codes.dat", columns)
    with pytest.raises(WaveError, match="never falls"):
        read_codes(read_table(tmp_path / "codes.dat"), BITS, "v(valid)", SUPPLY)


def test_missing_column_fails(tmp_path):
    columns = code_waves([5])
    del columns["v(d0)"]
    write_table(tmp_path / "codes.dat", columns)
    with pytest.raises(WaveError, match="no column"):
        read_codes(read_table(tmp_path / "codes.dat"), BITS, "v(valid)", SUPPLY)


@pytest.mark.parametrize("text", ["", "time v(a)\n", "time v(a)\n0 1\n1e-9\n", "time v(a)\n0 one\n"])
def test_garbled_table_fails(tmp_path, text):
    (tmp_path / "bad.dat").write_text(text)
    with pytest.raises(WaveError):
        read_table(tmp_path / "bad.dat")


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError):
        read_table(tmp_path / "absent.dat")


def test_crossings_tell_rising_from_falling():
    time = np.arange(6) * 1.0
    signal = np.array([0, 1, 0, 1, 0, 0.0])
    assert list(crossings(time, signal, 0.5, rising=True)) == [0.5, 2.5]
    assert list(crossings(time, signal, 0.5, rising=False)) == [1.5, 3.5]


def test_power_counts_drawn_current_positive(tmp_path):
    time = np.linspace(0, 1e-6, 101)
    # ngspice gives a source that delivers current a negative branch current
    columns = {"time": time, "i(vdd)": np.full_like(time, -10e-6), "i(vref)": np.full_like(time, -4e-6)}
    write_table(tmp_path / "power.dat", columns)
    table = read_table(tmp_path / "power.dat")
    power = mean_power(table, {"i(vdd)": 1.2, "i(vref)": 1.0}, 0.1e-6, 0.9e-6)
    assert power == pytest.approx(1.2 * 10e-6 + 1.0 * 4e-6, rel=1e-9)


def test_power_window_outside_run_fails(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write_table(tmp_path / "power.dat", {"time": time, "i(vdd)": -np.ones_like(time)})
    with pytest.raises(WaveError):
        mean_power(read_table(tmp_path / "power.dat"), {"i(vdd)": 1.2}, 0.5e-6, 2e-6)


def strobed_node(offsets, period=200e-9):
    """A node at 0.5 V that steps by each offset for 10 ns around the fall of a strobe."""
    time = np.arange(0, period * len(offsets), 0.1e-9)
    slot = np.minimum((time // period).astype(int), len(offsets) - 1)
    within = time - slot * period
    strobe = np.where(within < 50e-9, SUPPLY, 0.0)
    node = 0.5 + np.where((within > 45e-9) & (within < 55e-9), np.array(offsets)[slot], 0.0)
    return {"time": time, "v(strobe)": strobe, "v(node)": node}


@pytest.mark.parametrize("offsets, worst", [([0.004, -0.012, 0.002], -0.012), ([-0.003, 0.009, 0.012], 0.012)])
def test_sampled_deviation_finds_the_worst_sample(tmp_path, offsets, worst):
    write_table(tmp_path / "t.dat", strobed_node(offsets))
    table = read_table(tmp_path / "t.dat")
    deviation, mean, count = sampled_deviation(table, "v(node)", "v(strobe)", SUPPLY, 0, 590e-9)
    assert count == 3
    # the steps last 10 ns of each 200 ns, so the mean moves only slightly
    assert mean == pytest.approx(0.5 + sum(offsets) * 10 / 590, abs=2e-5)
    assert deviation == pytest.approx(worst - (mean - 0.5), abs=1e-4)


def test_sampled_deviation_reads_at_the_fall_not_the_rise(tmp_path):
    columns = strobed_node([0.01, 0.01])
    columns["v(strobe)"] = SUPPLY - columns["v(strobe)"]
    write_table(tmp_path / "t.dat", columns)
    table = read_table(tmp_path / "t.dat")
    deviation, _, _ = sampled_deviation(table, "v(node)", "v(strobe)", SUPPLY, 0, 390e-9)
    assert abs(deviation) < 1e-3


def test_sampled_deviation_needs_a_strobe(tmp_path):
    columns = strobed_node([0.01])
    columns["v(strobe)"] = np.zeros_like(columns["time"])
    write_table(tmp_path / "t.dat", columns)
    with pytest.raises(WaveError):
        sampled_deviation(read_table(tmp_path / "t.dat"), "v(node)", "v(strobe)", SUPPLY, 0, 190e-9)


def test_sampled_deviation_needs_the_node(tmp_path):
    write_table(tmp_path / "t.dat", strobed_node([0.01]))
    with pytest.raises(WaveError):
        sampled_deviation(read_table(tmp_path / "t.dat"), "v(vcm)", "v(strobe)", SUPPLY, 0, 190e-9)
