import re

import pytest

from benches.logic import power

REPORT = """Annotated 8703 pin activities.
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.26e-03   4.43e-05   2.22e-07   1.30e-03  97.3%
Combinational          8.00e-06   5.28e-06   2.27e-07   1.35e-05   1.0%
----------------------------------------------------------------
Total                  1.27e-03   6.28e-05   4.50e-07   1.34e-03 100.0%
                          95.3%       4.7%       0.0%
vcd          8703
unannotated     0
"""

CELL = """module sg13g2_dfrbpq_1 (Q, CLK, D, RESET_B);
	output Q;
	input CLK, D, RESET_B;
	reg notifier;
	wire delayed_D, delayed_RESET_B, delayed_CLK;
	ihp_dff_r (int_fwire_IQ, notifier, delayed_CLK, delayed_D, int_fwire_r, xcr_0);
	specify
		(posedge CLK => (Q +: D)) = (0.0, 0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
	endspecify
endmodule
"""

NETLIST = """module levee_strobe_logic(rst_n, clk_ref, band_0, near);
  input rst_n;
  input clk_ref;
  output band_0;
  input near;
endmodule
"""


def test_report_total_and_annotation():
    assert power.read_report(REPORT) == pytest.approx(1.34e-3)


@pytest.mark.parametrize("garbled", [
    REPORT.replace("Total ", "Totals "),
    REPORT.replace("unannotated     0", "unannotated     12"),
    REPORT.replace("1.34e-03 100.0%", "nan 100.0%"),
    REPORT.replace("vcd          8703\n", ""),
])
def test_garbled_report_fails(garbled):
    with pytest.raises(power.PowerError):
        power.read_report(garbled)


def test_cell_copy_ties_delayed_pins_and_drops_timing():
    text = power.cell_models_without_timing(CELL)
    assert "specify" not in text and "$setuphold" not in text
    for pin in ("D", "RESET_B", "CLK"):
        assert f"assign delayed_{pin} = {pin};" in text


def test_cell_copy_without_timing_fails():
    with pytest.raises(power.PowerError):
        power.cell_models_without_timing(CELL.split("\tspecify")[0] + "endmodule\n")


def test_bench_holds_the_locked_inputs():
    bench = power.testbench(power.ports(NETLIST), 1e3 / 600)
    assert ".near(1'b1)" in bench and ".clk_ref(clk_ref)" in bench and "wire band_0;" in bench
    assert f"repeat ({power.WINDOW_CYCLES}) @(posedge clk_ref);" in bench


def test_port_without_direction_fails():
    with pytest.raises(power.PowerError):
        power.ports(NETLIST.replace("  input near;\n", ""))


ROUTED = """module levee_strobe_logic (band,
    cfg_addr,
    clk_ref,
    near);
 output [2:0] band;
 input [3:0] cfg_addr;
 input clk_ref;
 input near;

 sg13g2_buf_16 clkbuf_0_clk_ref (.X(clknet_0_clk_ref),
    .A(clk_ref));
 sg13g2_dfrbpq_1 \\divider.count[1]$_DFF_PN0_  (.RESET_B(net3),
    .D(_0001_),
    .Q(\\divider.count[1] ),
    .CLK(clknet_0_clk_ref));
endmodule
"""


def test_openroad_netlist_with_buses():
    port_list = power.ports(ROUTED)
    assert port_list == [("band", "output", 3), ("cfg_addr", "input", 4), ("clk_ref", "input", 1),
                         ("near", "input", 1)]
    bench = power.testbench(port_list, 1e3 / 600)
    assert "wire [2:0] band;" in bench and ".cfg_addr({4{1'b0}})" in bench and ".near(1'b1)" in bench
    assert power.cell_count(ROUTED) == 2


@pytest.mark.parametrize("garbled", [
    ROUTED.replace("input [3:0] cfg_addr;", "input [4:1] cfg_addr;"),
    ROUTED.replace(" input [3:0] cfg_addr;\n", ""),
    ROUTED.replace("module levee_strobe_logic (", "module levee_strobe (")])
def test_garbled_openroad_netlist_fails(garbled):
    with pytest.raises(power.PowerError):
        power.ports(garbled)


def test_netlist_without_cells_fails():
    with pytest.raises(power.PowerError):
        power.cell_count(NETLIST)


def test_parasitics_read_after_the_link():
    lines = power.sta_script("routed.v", 1e3 / 600, "activity.vcd", "routed.spef").splitlines()
    assert lines.index("read_spef routed.spef") == lines.index(f"link_design {power.TOPLEVEL}") + 1
    assert not any("read_spef" in line for line in power.sta_script("routed.v", 1e3 / 600, "activity.vcd").splitlines())


def test_missing_parasitics_fail(tmp_path):
    (tmp_path / "routed.v").write_text(ROUTED)
    with pytest.raises(power.PowerError, match="no parasitics"):
        power.logic_power(tmp_path / "routed.v", 1e3 / 600, tmp_path, tmp_path / "routed.spef")


def test_flow_bench_fails_without_the_routed_design(tmp_path):
    from benches import flow
    with pytest.raises(flow.FlowError, match="6_final.odb is missing"):
        flow.routed_logic_power(tmp_path)


def test_antenna_diodes_counted_once():
    from benches import flow
    assert flow.antenna_diodes("[INFO ODB-0227] LEF file\nantenna diodes 3\n") == 3
    for garbled in ("antenna diodes\n", "antenna diodes 1\nantenna diodes 1\n", "antenna diodes x\n"):
        with pytest.raises(flow.FlowError):
            flow.antenna_diodes(garbled)


def test_logic_power_in_lock(tmp_path):
    from benches.logic import synthesis
    synthesis.main(["--out", str(tmp_path)])
    watts, lock = power.logic_power(tmp_path / "levee_strobe_logic.v", 1e3 / 600, tmp_path / "power")
    assert 0.1e-3 < watts < 5e-3 and lock > 0


INVERTER = """module top(a, y);
  input a;
  output y;
  sg13g2_inv_1 u0 (.A(a), .Y(y));
endmodule
"""


def toggling_vcd(start_ps, transitions=40, half_period_ps=5000):
    lines = ["$timescale 1ps $end", "$scope module tb $end", "$scope module dut $end", "$var wire 1 ! a $end",
             "$var wire 1 \" y $end", "$upscope $end", "$upscope $end", "$enddefinitions $end"]
    for index in range(transitions + 1):
        lines += [f"#{start_ps + index * half_period_ps}", f"{index % 2}!", f"{1 - index % 2}\""]
    return "\n".join(lines) + "\n"


def inverter_power(folder, vcd_text, load_pf):
    (folder / "top.v").write_text(INVERTER)
    (folder / "toggle.vcd").write_text(vcd_text)
    (folder / "power.tcl").write_text("\n".join([
        f"read_liberty {power.LIBERTY}", "read_verilog top.v", "link_design top",
        "create_clock -name virtual -period 10", f"set_load {load_pf} [get_ports y]",
        "set_input_transition 0.05 [get_ports a]", "read_vcd -scope tb/dut toggle.vcd", "report_power", "exit", ""]))
    report = power.run(["sta", "-no_init", "-no_splash", "-exit", "power.tcl"], folder, "sta")
    switching = re.search(r"^Combinational\s+\S+\s+(\S+)", report, re.M)
    assert switching is not None, report
    return float(switching.group(1))


def test_switching_power_of_a_known_load_and_a_late_window(tmp_path):
    # 200 million transitions a second into 10 fF at 1.2 V: C V^2 / 2 per transition
    expected = 0.5 * 10e-15 * 1.2 ** 2 * 200e6
    early = inverter_power(tmp_path, toggling_vcd(0), 0.01)
    assert early == pytest.approx(expected, rel=0.05)
    # a window recorded late in the run is priced over its own span, not diluted by the time before it
    assert inverter_power(tmp_path, toggling_vcd(3_400_000_000), 0.01) == pytest.approx(early, rel=1e-3)
    assert inverter_power(tmp_path, toggling_vcd(0), 0.02) == pytest.approx(2 * early, rel=0.05)
