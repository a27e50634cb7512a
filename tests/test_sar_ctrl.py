import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import gate_level  # noqa: E402
from gate_level import GateError  # noqa: E402


def run_icarus(tmp_path, bench, *arguments):
    """Compile sar_ctrl with one test bench in Icarus and return what it printed."""
    image = tmp_path / (bench + ".vvp")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(ROOT / "rtl/sar_ctrl.sv"),
                    str(ROOT / "tb" / (bench + ".sv"))], check=True)
    return subprocess.run(["vvp", "-n", str(image), *arguments], check=True, capture_output=True, text=True,
                          cwd=tmp_path).stdout


def test_enable_cut_never_raises_drdy(tmp_path):
    out = run_icarus(tmp_path, "sar_ctrl_enable_tb")
    assert "enable_cut_failures = 0" in out, out


def test_random_start_then_enable_pulse(tmp_path):
    # registers start random, one EN pulse, then the first DRDY comes only after a whole
    # conversion and carries its code
    out = run_icarus(tmp_path, "sar_ctrl_random_start_tb")
    assert "random_start_trials = 200" in out, out
    assert "random_start_failures = 0" in out, out


# routed netlist to the kit's cells

CELLS = """
* two cells and a fill
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN0 Q D VSS VSS sg13_lv_nmos w=420.00n l=130.00n
XN1 Q CLK VSS VSS sg13_lv_nmos w=420.00n l=130.00n
XN2 Q RESET_B VSS VSS sg13_lv_nmos w=420.00n l=130.00n
.ends
.subckt sg13g2_fill_1 VDD VSS
.ends
"""

NETLIST = """module tiny (clk,
    q);
 input clk;
 output [1:0] q;

 wire \\state[0] ;
 wire _1_;

 sg13g2_dfrbpq_1 \\state[0]$_DFF_  (.RESET_B(1'b1),
    .D(_1_),
    .Q(\\state[0] ),
    .CLK(clk));
 sg13g2_inv_1 _2_ (.Y(_1_),
    .A(\\state[0] ));
 sg13g2_inv_1 _3_ (.A(_1_),
    .Y(q[1]));
 sg13g2_inv_1 load (.A(q[1]));
 sg13g2_inv_1 _4_ (.A(clk),
    .Y(q[0]));
endmodule
"""


def subckt(netlist=NETLIST, **options):
    return gate_level.write_subckt(netlist, gate_level.read_cells(CELLS), **options)


def test_cells_read_with_port_order_and_devices():
    cells = gate_level.read_cells(CELLS)
    assert cells["sg13g2_dfrbpq_1"] == {"ports": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"], "devices": 3}
    assert cells["sg13g2_fill_1"]["devices"] == 0


def test_instances_follow_the_kit_port_order():
    text, summary = subckt()
    lines = text.splitlines()
    assert lines[0] == ".subckt tiny clk q_1_ q_0_ VDD VSS"
    # pins were listed as RESET_B, D, Q, CLK; the kit's order is Q CLK D RESET_B
    assert "xstate_0___DFF_ state_0_ clk _1_ VDD VDD VSS sg13g2_dfrbpq_1" in lines
    assert "x_3_ q_1_ _1_ VDD VSS sg13g2_inv_1" in lines
    assert summary["instances"] == 5
    assert summary["devices"] == 3 + 4 * 2


def test_open_output_gets_its_own_node():
    text, _ = subckt()
    assert "xload load_Y q_1_ VDD VSS sg13g2_inv_1" in text.splitlines()


def test_open_input_fails():
    with pytest.raises(GateError, match="pin A of sg13g2_inv_1 is not connected"):
        subckt(NETLIST.replace(".A(clk),\n", ""))


def test_unknown_cell_and_unknown_pin_fail():
    with pytest.raises(GateError, match="not in the kit"):
        subckt(NETLIST.replace("sg13g2_inv_1 _4_", "sg13g2_inv_9 _4_"))
    with pytest.raises(GateError, match="has no pin B"):
        subckt(NETLIST.replace(".A(clk),\n", ".A(clk),\n    .B(clk),\n"))


def test_unread_statement_fails():
    with pytest.raises(GateError, match="unread statement"):
        subckt(NETLIST.replace("endmodule", " assign q[0] = clk;\nendmodule"))
    with pytest.raises(GateError):
        subckt(NETLIST.replace(".Y(q[0]));", ".Y(q[0])"))


def test_escaped_name_aliasing_a_bus_bit_fails():
    with pytest.raises(GateError, match="aliases a bus bit"):
        subckt(NETLIST.replace("\\state[0] ", "\\q[0] "))


def test_fill_cells_dropped_and_missing_logic_fails():
    placed = {"sg13g2_dfrbpq_1": 1, "sg13g2_inv_1": 4, "sg13g2_fill_1": 7}
    _, summary = subckt(placed=placed)
    assert summary["dropped"] == 7
    with pytest.raises(GateError, match="missing from the netlist"):
        subckt(placed=dict(placed, sg13g2_inv_1=5))


SPEF = """*SPEF "ieee 1481-1999"
*C_UNIT 1 PF

*NAME_MAP
*1 _1_
*2 state\\[0\\]
*3 clk

*D_NET *1 0.002
*END
*D_NET *2 0.0005
*END
*D_NET *3 0.01
*END
"""


def test_spef_total_capacitance_in_farads():
    caps = gate_level.read_spef_caps(SPEF)
    assert caps == pytest.approx({"_1_": 2e-15, "state[0]": 0.5e-15, "clk": 10e-15})
    text, summary = subckt(caps=caps)
    assert "cw1 clk VSS 1e-14" in text.splitlines()
    assert summary["wired"] == 3


def test_spef_garbled_or_foreign_fails():
    with pytest.raises(GateError, match="unit"):
        gate_level.read_spef_caps(SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 XF"))
    with pytest.raises(GateError, match="not in the netlist"):
        subckt(caps=gate_level.read_spef_caps(SPEF.replace("*3 clk", "*3 clock")))


def test_def_component_count_checked():
    text = ("COMPONENTS 2 ;\n    - a sg13g2_inv_1 + PLACED ( 0 0 ) N ;\n"
            "    - b sg13g2_fill_1 + PLACED ( 0 0 ) N ;\nEND COMPONENTS\n")
    assert gate_level.def_cells(text) == {"sg13g2_inv_1": 1, "sg13g2_fill_1": 1}
    with pytest.raises(GateError, match="3 declared"):
        gate_level.def_cells(text.replace("COMPONENTS 2", "COMPONENTS 3"))


# stimulus and comparison

def test_decisions_change_only_while_clk_is_high_in_bit_cycles():
    plan = gate_level.stimulus()
    assert len(plan["cmp"]) == 2 * gate_level.BITS
    for when, _ in plan["cmp"]:
        k = round((when - gate_level.FIRST_RISE) // gate_level.PERIOD)
        edge = k - 1 - gate_level.ENABLE_AFTER_FALL
        assert gate_level.rise(k) + 10e-6 < when < gate_level.fall(k) - 10e-6
        assert (edge - gate_level.BIT_PHASE) % gate_level.CONVERSION_CLOCKS < gate_level.BITS
    assert gate_level.fall(gate_level.ENABLE_AFTER_FALL) < plan["enable"] < gate_level.rise(
        gate_level.ENABLE_AFTER_FALL + 1)


def test_rtl_on_the_stimulus_gives_both_codes(tmp_path):
    plan = gate_level.stimulus()
    gate_level.write_events(tmp_path / "events.txt", plan)
    run_icarus(tmp_path, "sar_ctrl_gate_tb", "+events=events.txt", "+samples=rtl.txt")
    samples = np.array(plan["samples"])
    rtl = gate_level.rtl_levels(tmp_path / "rtl.txt", samples)
    gate_level.check_rtl_activity(rtl, samples)

    # the seeded decisions of each conversion, bit 7 first, are its code
    decisions = [value for _, value in plan["cmp"]]
    dout = [gate_level.OUTPUTS.index(f"dout[{bit}]") for bit in range(7, -1, -1)]
    drdy = rtl[:, gate_level.OUTPUTS.index("drdy")] == 1
    codes = [list(row) for row in rtl[drdy][:, dout]]
    assert codes[0] == decisions[:8]
    assert codes[-1] == decisions[8:]


def rtl_file(path, rows, end=True):
    path.write_text("".join(f"{when * 1e9:.3f} {bits}\n" for when, bits in rows) + ("end\n" if end else ""))
    return path


def test_rtl_levels_read_and_unknowns_kept(tmp_path):
    bits = "1" + "x" + "0" * 17 + "z"
    path = rtl_file(tmp_path / "rtl.txt", [(1e-6, bits), (2e-6, "1" * 20)])
    levels = gate_level.rtl_levels(path, np.array([1e-6, 2e-6]))
    assert list(levels[0][:3]) == [1, -1, 0] and levels[0][-1] == -1
    assert levels[1].sum() == 20


def test_rtl_short_unfinished_or_garbled_fails(tmp_path):
    samples = np.array([1e-6, 2e-6])
    with pytest.raises(GateError, match="1 samples"):
        gate_level.rtl_levels(rtl_file(tmp_path / "a.txt", [(1e-6, "0" * 20)]), samples)
    with pytest.raises(GateError, match="did not finish"):
        gate_level.rtl_levels(rtl_file(tmp_path / "b.txt", [(1e-6, "0" * 20), (2e-6, "0" * 20)], end=False),
                              samples)
    with pytest.raises(GateError, match="garbled"):
        gate_level.rtl_levels(rtl_file(tmp_path / "c.txt", [(1e-6, "0" * 20), (2e-6, "0" * 19 + "2")]), samples)
    with pytest.raises(GateError, match="expected"):
        gate_level.rtl_levels(rtl_file(tmp_path / "d.txt", [(1e-6, "0" * 20), (3e-6, "0" * 20)]), samples)
    with pytest.raises(GateError):
        gate_level.rtl_levels(tmp_path / "missing.txt", samples)


def test_spice_levels_at_thresholds():
    # a 0.9 V step at 10 us, 1 us long: low, unknown halfway, high
    data = np.array([[0.0, 0.0], [10e-6, 0.0], [11e-6, 0.9], [20e-6, 0.9]])
    levels = gate_level.spice_levels(data, np.array([5e-6, 10.5e-6, 10.9e-6, 15e-6]), 0.9)
    assert list(levels[:, 0]) == [0, -1, 1, 1]
    with pytest.raises(GateError, match="short of the samples"):
        gate_level.spice_levels(data, np.array([5e-6, 25e-6]), 0.9)


def test_mismatches_count_every_bit_and_unknowns_both_ways():
    rtl = np.array([[0, 1, 1], [1, 0, -1]])
    gates = np.array([[0, 0, 1], [1, 0, -1]])
    assert gate_level.mismatches(gates, rtl) == 2
    assert gate_level.mismatches(rtl, gates) == 2
    assert gate_level.mismatches(rtl, np.where(rtl < 0, 0, rtl)) == 1
    with pytest.raises(GateError):
        gate_level.mismatches(gates[:1], rtl)


def test_rtl_activity_missing_code_fails():
    plan = gate_level.stimulus()
    samples = np.array(plan["samples"])
    quiet = np.zeros((len(samples), len(gate_level.OUTPUTS)), dtype=int)
    with pytest.raises(GateError, match="DRDY"):
        gate_level.check_rtl_activity(quiet, samples)


def test_leakage_is_the_mean_supply_current():
    time = np.linspace(0, 400e-6, 401)
    # 2 nA in the first half of the window, 4 nA in the second, drawn from the supply
    current = np.where(time < 300e-6, -2e-9, -4e-9)
    leakage = gate_level.leakage_na(np.column_stack([time, current]), (200e-6, 400e-6))
    assert leakage == pytest.approx(3.0, rel=0.02)
    with pytest.raises(GateError, match="stops"):
        gate_level.leakage_na(np.column_stack([time, current])[:300], (200e-6, 400e-6))


def test_columns_missing_or_garbled_fail(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time idd\n 0 1\n 1 2\n 2 3\n")
    assert gate_level.read_columns(path, ["idd"]).shape == (3, 2)
    with pytest.raises(GateError, match="missing columns ivdd"):
        gate_level.read_columns(path, ["ivdd"])
    path.write_text(" time idd\n 0 1\n 1 nan\n 2 3\n")
    with pytest.raises(GateError):
        gate_level.read_columns(path, ["idd"])
