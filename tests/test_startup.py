from pathlib import Path

import numpy as np
import pytest

from binas import startup

VDD = 1.8
STEP = 5e-12
SLEW = 60e-12
LIBERTY = startup.LIBERTY / "sky130_fd_sc_hd__tt_025C_1v80.lib"
# Two bits, each a pair of flip-flops on one gated clock, and DATA[0] on a clock of its own
FLOP = "sky130_fd_sc_hd__dfrtp_1"
LISTED = [("up1", "gate_2", "decision_n", FLOP), ("dn1", "gate_2", "decision_p", FLOP),
          ("up0", "gate_1", "decision_n", FLOP), ("dn0", "gate_1", "decision_p", FLOP),
          ("d0", "load", "decision_p", FLOP)]


def levels(time, highs):
    """A signal that ramps up over SLEW at each start and down at each end of highs."""
    level = np.zeros_like(time)
    for start, end in highs:
        level = np.maximum(level, VDD * np.clip(np.minimum(time - start, end - time) / SLEW, 0, 1))
    return level


def start_up(codes, lead=0.15e-9, late=None, lost=()):
    """A synthetic start-up run: VDD ramps from 200 to 300 ns, then one conversion per code.

    In each conversion the two bits decide 2.0 and 2.5 ns after CLK falls, p for a code with bit 1
    set and for bit 0 when the code is odd; each gated clock rises lead after its decision. late, a
    conversion's index, makes that conversion's bit-1 decision come 20 ps after its clock.
    """
    time = np.arange(0, 300e-9 + (len(codes) + 0.3) * 100e-9, STEP)
    table = {"time": time, "vdd": VDD * np.clip((time - 200e-9) / 100e-9, 0, 1)}
    table["clk"] = levels(time, [(k * 100e-9, k * 100e-9 + 25e-9) for k in range(len(codes) + 4)])
    highs = {name: [] for name in ("decision_p", "decision_n", "gate_2", "gate_1", "load", "done")}
    bits = {name: [] for name in startup.BITS}
    for index, code in enumerate(codes):
        fall = 325e-9 + index * 100e-9
        for place, at in ((1, 2.0e-9), (0, 2.5e-9)):
            side = "decision_p" if code >> place & 1 else "decision_n"
            decided = fall + at + (lead + 20e-12 if late == index and place == 1 else 0)
            highs[side].append((decided, decided + 0.4e-9))
            clock = fall + at + lead
            highs[f"gate_{place + 1}"].append((clock, clock + 0.3e-9))
        highs["load"].append((fall + 2.5e-9 + lead, fall + 2.8e-9 + lead))
        if index not in lost:
            highs["done"].append((fall + 3e-9, fall + 75e-9))
        for place, bit in enumerate(startup.BITS):
            if code >> place & 1:
                bits[bit].append((fall + 2.9e-9, fall + 75e-9))
    for name, high in (highs | bits).items():
        table[name] = levels(time, high)
    return table


def run(table, listed=LISTED):
    setups = {cell: startup.setup_table(LIBERTY, cell) for cell in {cell for *_, cell in listed}}
    return startup.figures(table, VDD, listed, setups)


def test_steady_codes_with_decisions_ahead_of_their_clocks_pass():
    result, codes = run(start_up([714, 714, 714, 714]))
    assert codes == [714] * 4
    assert result["code_spread_lsb"] == 0 and result["codes_unflagged"] == 0
    assert result["decisions_min"] == 2
    assert result["capture_margin_min_ns"] == pytest.approx(0.15, abs=0.002)
    assert 0 < result["capture_slack_min_ns"] < 0.15


def test_one_code_off_by_six_counts_in_the_spread():
    result, _ = run(start_up([714, 714, 720, 714]))
    assert result["code_spread_lsb"] == 6


def test_decision_after_its_clock_gives_a_negative_slack():
    result, _ = run(start_up([714, 714, 714, 714], late=2))
    assert result["capture_margin_min_ns"] == pytest.approx(-0.02, abs=0.002)
    assert result["capture_slack_min_ns"] < -0.02


def test_decision_inside_the_setup_time_gives_a_negative_slack():
    result, _ = run(start_up([714, 714, 714, 714], lead=0.02e-9))
    assert result["capture_margin_min_ns"] > 0
    assert result["capture_slack_min_ns"] < 0


def test_conversion_without_done_is_unflagged():
    result, codes = run(start_up([714, 714, 714, 714], lost=(1,)))
    assert codes[1] is None
    assert result["codes_unflagged"] == 1


def test_run_with_too_few_conversions_after_the_ramp_fails():
    with pytest.raises(ValueError, match="3 whole conversions"):
        run(start_up([714, 714, 714]))


def test_liberty_of_the_same_process_nearest_in_temperature_then_supply():
    assert startup.liberty_file("tt", 27, 1.8).name == "sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert startup.liberty_file("ss", -40, 1.98).name == "sky130_fd_sc_hd__ss_n40C_1v76.lib"
    assert startup.liberty_file("ff", 85, 1.98).name == "sky130_fd_sc_hd__ff_100C_1v95.lib"
    with pytest.raises(ValueError, match="process fs"):
        startup.liberty_file("fs", 27, 1.8)


def test_setup_table_is_the_rising_d_against_clk_in_seconds():
    clock, data, values = startup.setup_table(LIBERTY, FLOP)
    assert clock[0] == pytest.approx(0.01e-9) and data[-1] == pytest.approx(1.5e-9)
    assert values[0][0] == pytest.approx(0.0569316e-9)
    assert startup.setup_time((clock, data, values), 0.01e-9, 0.01e-9) == pytest.approx(0.0569316e-9)


def test_liberty_without_the_flip_flop_fails(tmp_path):
    path = tmp_path / "nokit.lib"
    path.write_text('library ("nokit") {\n}\n')
    with pytest.raises(ValueError, match="no pin D"):
        startup.setup_table(path, FLOP)


def test_probe_list_is_read_and_a_garbled_line_fails(tmp_path):
    path = tmp_path / "probes.spice"
    path.write_text(f"* capture xg1 up0 cell {FLOP} clock gate_1 data decision_n\n.save v(xlogic.gate_1)\n")
    assert startup.probes(path) == [("up0", "gate_1", "decision_n", FLOP)]
    path.write_text("* capture xg1 up0 clock gate_1 data decision_n\n")
    with pytest.raises(ValueError, match="not a capture line"):
        startup.probes(path)
    with pytest.raises(ValueError, match="is missing"):
        startup.probes(tmp_path / "none.spice")


def test_each_capture_takes_the_setup_of_its_own_kit_cell():
    """A slower flip-flop cell on one bit lowers the slack by its longer setup."""
    slow = "sky130_fd_sc_hd__dfrtp_4"
    listed = [(output, clock, data, slow if clock == "gate_2" else cell) for output, clock, data, cell in LISTED]
    table = start_up([714, 714, 714, 714])
    mixed, _ = run(table, listed)
    plain, _ = run(table)
    setups = [startup.setup_table(LIBERTY, cell) for cell in (FLOP, slow)]
    assert startup.setup_time(setups[1], SLEW, SLEW) > startup.setup_time(setups[0], SLEW, SLEW)
    assert mixed["capture_slack_min_ns"] < plain["capture_slack_min_ns"]
    assert mixed["capture_margin_min_ns"] == plain["capture_margin_min_ns"]


def test_gated_clocks_stuck_high_give_no_figure():
    """A record whose gated clocks never rise inside a conversion captures nothing, and fails."""
    table = start_up([714, 714, 714, 714])
    for clock in ("gate_1", "gate_2", "load"):
        table[clock] = np.full_like(table[clock], VDD)
    with pytest.raises(ValueError, match="no decision capture"):
        run(table)
