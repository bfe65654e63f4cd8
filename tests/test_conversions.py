from pathlib import Path

import numpy as np
import pytest

from binas import conversions, post, waves

CASES = Path(__file__).parent / "cases"
VDD = 1.8
STEP = 0.05e-9


def pulse(time, starts, width):
    level = np.zeros_like(time)
    for start in starts:
        level[(time >= start) & (time < start + width)] = VDD
    return level


def converter_run(codes, period=100e-9, ring=5e-9, lose=(), pulses=10, logic=0.9e-9, data_lead=0.5e-9):
    """A synthetic run: one warm-up conversion, then one per code, with DATA data_lead before DONE.

    The first driver control rises logic after the first ready, up8 for codes below 512 and dn8 above.
    """
    count = len(codes) + 1
    time = np.arange(0, 10e-9 + count * period + 30e-9, STEP)
    rises = [10e-9 + k * period for k in range(count + 1)]
    table = {"time": time, "clk": pulse(time, rises, 25e-9), "vin": np.zeros_like(time)}
    ring_starts, done_starts = [], []
    bits = {bit: np.zeros_like(time) for bit in conversions.BITS}
    for k in range(count):
        start = rises[k] + 25e-9
        ring_starts += [start + 0.3e-9 + n * ring for n in range(pulses)]
        if k - 1 in lose:
            continue
        flag = start + 0.3e-9 + 10 * ring
        done_starts.append(flag)
        code = codes[k - 1] if k else 0
        for place, bit in enumerate(conversions.BITS):
            if code >> (9 - place) & 1:
                bits[bit][(time >= flag - data_lead) & (time < rises[k + 1] + 20e-9)] = VDD
        table["vin"][(time >= rises[k]) & (time < rises[k + 1])] = (code - 511.5) * 1.6 / 1024
    table |= bits
    table["ring"] = pulse(time, ring_starts, ring / 2)
    table["ready"] = pulse(time, [start + 1e-9 for start in ring_starts], ring / 2 - 1e-9)
    first = [rises[k] + 25e-9 + 0.3e-9 + 1e-9 + logic for k in range(count)]
    high = [k == 0 or codes[k - 1] >= 512 for k in range(count)]
    table["dn8"] = pulse(time, [edge for edge, up in zip(first, high) if up], 60e-9)
    table["up8"] = pulse(time, [edge for edge, up in zip(first, high) if not up], 60e-9)
    table["done"] = pulse(time, done_starts, 40e-9)
    table["overlap"] = np.zeros_like(time)
    return table


def write(path, table):
    names = ["time", *post.SIGNALS]
    rows = np.column_stack([table[name] for name in names])
    header = " ".join(f"v({name})" if name in ("clk", "done") or name in conversions.BITS else name for name in names)
    assert len(names) == len(set(names))
    np.savetxt(path, rows, header=header, comments="", fmt="%.9e")


def test_codes_come_back_in_order():
    codes = [3, 1000, 512, 511, 0, 1023]
    found = conversions.decode(converter_run(codes), VDD)
    assert [item.code for item in found[1:]] == codes
    assert all(item.ring_pulses == 10 and item.decisions == 10 for item in found)


def test_last_bit_margin():
    found = conversions.decode(converter_run([100, 200], ring=5e-9), VDD)
    expected = 75e-9 - 0.3e-9 - 9 * 5e-9 - 1e-9
    assert found[1].margin == pytest.approx(expected, abs=2 * STEP)


def test_a_lost_conversion_has_no_code():
    found = conversions.decode(converter_run([100, 200, 300], lose=(1,)), VDD)
    assert [item.code for item in found[1:]] == [100, None, 300]


def test_an_extra_ring_pulse_is_counted():
    found = conversions.decode(converter_run([100, 200], pulses=11), VDD)
    assert max(item.ring_pulses for item in found) == 11
    assert found[1].margin == pytest.approx(75e-9 - 0.3e-9 - 9 * 5e-9 - 1e-9, abs=2 * STEP)


ROUTED = {"up8": 0.9e-9, "dn8": 0.8e-9}


def test_a_short_conversion_has_no_margin():
    found = conversions.decode(converter_run([100, 200], pulses=9), VDD)
    assert found[1].margin is None
    assert "last_bit_margin_ns" not in post.timing(found, ROUTED)


def test_post_figures_from_a_file(tmp_path, monkeypatch, capsys):
    levels = list(np.linspace(-0.7, 0.7, 16))
    codes = [int(np.floor(level / (1.6 / 1024) + 512)) for level in levels]
    write(tmp_path / "waves.txt", converter_run(codes))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_LOGIC_NS", "0.9")
    assert post.main(["staircase", str(tmp_path / "waves.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["error_lsb"]) <= 0.5
    assert float(printed["ring_pulses_max"]) == 10


def test_post_needs_the_whole_record(tmp_path, monkeypatch):
    write(tmp_path / "waves.txt", converter_run([500] * 10))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_LOGIC_NS", "0.9")
    assert post.main(["staircase", str(tmp_path / "waves.txt")]) == 1


@pytest.mark.parametrize("name,reason", [("waves_truncated.txt", "values where"), ("waves_garbled.txt", "exponent"),
                                         ("waves_backwards.txt", "does not rise"), ("waves_cut_value.txt", "was cut")])
def test_broken_files_fail(name, reason):
    with pytest.raises(waves.WaveError, match=reason):
        waves.read(CASES / name, ["clk", "done"])


def test_a_value_cut_short_fails_even_with_a_line_break(tmp_path):
    text = (CASES / "waves_cut_value.txt").read_text() + "\n"
    (tmp_path / "waves.txt").write_text(text)
    with pytest.raises(waves.WaveError, match="exponent"):
        waves.read(tmp_path / "waves.txt", ["clk", "done"])


def test_a_missing_column_fails():
    with pytest.raises(waves.WaveError):
        waves.read(CASES / "waves_truncated.txt", ["clk", "ready"])


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read(tmp_path / "none.txt", ["clk"])


@pytest.mark.parametrize("logic", [0.9e-9, 0.45e-9])
def test_logic_path_follows_the_delay(logic):
    found = conversions.decode(converter_run([100, 600], logic=logic), VDD)
    assert [item.first_driver for item in found] == ["dn8", "up8", "dn8"]
    figures = post.timing(found, ROUTED)
    assert figures["ready_to_drive_ns"] == pytest.approx(logic * 1e9, abs=0.02)
    assert figures["logic_delay_ratio_min"] == pytest.approx(logic / 0.9e-9, abs=0.02)
    assert figures["logic_delay_ratio_max"] == pytest.approx(logic / 0.8e-9, abs=0.02)
    assert figures["routed_drive_ns"] == pytest.approx(0.9)


def test_each_conversion_is_held_to_the_control_that_moved():
    found = conversions.decode(converter_run([100, 200], logic=0.9e-9), VDD)
    figures = post.timing(found, ROUTED)
    assert figures["logic_delay_ratio_min"] == pytest.approx(1.0, abs=0.02)
    assert figures["logic_delay_ratio_max"] == pytest.approx(0.9 / 0.8, abs=0.02)


@pytest.mark.parametrize("lead", [0.5e-9, -0.3e-9])
def test_data_setup_keeps_its_sign(lead):
    found = conversions.decode(converter_run([100, 600, 300], data_lead=lead), VDD)
    assert post.timing(found, ROUTED)["data_setup_ns"] == pytest.approx(lead * 1e9, abs=0.02)


def test_post_needs_the_logic_delay(tmp_path, monkeypatch):
    write(tmp_path / "waves.txt", converter_run([500] * 16))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.delenv("SIGNOFF_LOGIC_NS", raising=False)
    assert post.main(["staircase", str(tmp_path / "waves.txt")]) == 2


@pytest.mark.parametrize("codes,wrong,last", [([300, None, None, 300, 301], 0, 1), ([300, 640, None, 300, 300], 1, 0),
                                              ([300, 300, 300, 300, None], 5, 1024), ([None, 300, 300], 3, 1024)])
def test_codes_after_spd_changes(codes, wrong, last):
    figures = post.after_changes(codes)
    assert figures == {"wrong_codes": wrong, "last_error_lsb": last}


@pytest.mark.parametrize("widths", [(1e-9, 3e-9), (3e-9, 1e-9)])
def test_overlap_adds_every_pulse(widths):
    table = converter_run([100, 600])
    table["overlap"] = pulse(table["time"], [50e-9], widths[0]) + pulse(table["time"], [150e-9], widths[1])
    assert post.overlap_ns(table, VDD) == pytest.approx(4.0, abs=0.1)


def test_overlap_below_half_supply_does_not_count():
    table = converter_run([100, 600])
    table["overlap"] = 0.45 * pulse(table["time"], [50e-9], 5e-9)
    assert post.overlap_ns(table, VDD) == 0


def test_overlap_at_the_ends_counts():
    table = converter_run([100])
    table["overlap"] = pulse(table["time"], [0.0], 2e-9) + pulse(table["time"], [table["time"][-1] - 2e-9], 5e-9)
    assert post.overlap_ns(table, VDD) == pytest.approx(4.0, abs=0.1)
