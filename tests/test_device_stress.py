# ----------------------------------------------------------------------------
# test_device_stress.py  Tests of the device stress measurement
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import device_stress  # noqa: E402

SUPPLY = 1.98


def write_listing(path, devices):
    """A netlist of top-level devices, (instance, family, drain, gate, source, bulk) a device.
    An instance path x1.xn places device xn in a subcircuit instance x1."""
    body = {}
    top = ["stress test", "Vdd vdd 0 1.98"]
    for instance, family, drain, gate, source, bulk in devices:
        if "." in instance:
            outer, inner = instance.split(".")
            local = [node.split(".", 1)[1] if node.startswith(outer + ".") else node
                     for node in (drain, gate, source, bulk)]
            body.setdefault(outer, []).append(f"{inner} {' '.join(local)} sky130_fd_pr__{family} "
                                              "w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum")
        else:
            top.append(f"{instance} {drain} {gate} {source} {bulk} sky130_fd_pr__{family} w=0.42 l=0.15")
    lines = []
    for outer, devices_inside in body.items():
        lines += [f".subckt cell_{outer} vdd", *devices_inside, ".ends cell_{outer}"]
        top.append(f"{outer} vdd cell_{outer}")
    lines += top + [".end"]
    Path(path).write_text("\n".join(lines) + "\n")


def write_nodes(path, nodes, steps=4):
    """Node voltages constant over a few time points; a value may be a list, one a point."""
    names = ["time", *nodes]
    rows = []
    for step in range(steps):
        row = [step * 1e-9]
        for value in nodes.values():
            row.append(value[step] if isinstance(value, list) else value)
        rows.append(row)
    text = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(text) + "\n")


def run(tmp_path, devices, nodes, capsys):
    write_listing(tmp_path / "run.sp", devices)
    write_nodes(tmp_path / "nodes.txt", nodes)
    assert device_stress.main(["--dir", str(tmp_path), "--netlist", "run.sp"]) == 0
    printed = capsys.readouterr().out
    figures = {}
    for line in printed.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures, printed


INVERTER = [("x1.xn", "nfet_01v8", "x1.out", "x1.in", "0", "0"),
            ("x1.xp", "pfet_01v8", "x1.out", "x1.in", "vdd", "vdd")]


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_quiet_inverter_has_no_stress(tmp_path, capsys):
    figures, _ = run(tmp_path, INVERTER, {"vdd": SUPPLY, "x1.in": 0.0, "x1.out": SUPPLY}, capsys)
    assert figures == {"overstress_v": 0.0, "forward_bias_v": 0.0}


def test_drain_above_supply(tmp_path, capsys):
    # The output 0.25 V above vdd puts 2.23 V across the nfet.
    figures, printed = run(tmp_path, INVERTER, {"vdd": SUPPLY, "x1.in": 0.0, "x1.out": [SUPPLY, 2.23, SUPPLY, SUPPLY]},
                           capsys)
    assert figures["overstress_v"] == pytest.approx(0.25, abs=1e-4)
    # ... and forward-biases the pfet's drain into its n-well by 0.25 V
    assert figures["forward_bias_v"] == pytest.approx(0.25, abs=1e-4)
    assert "x1.xn" in printed


def test_node_below_ground_forward_biases_the_nfet(tmp_path, capsys):
    figures, printed = run(tmp_path, INVERTER, {"vdd": SUPPLY, "x1.in": SUPPLY, "x1.out": -0.4}, capsys)
    assert figures["forward_bias_v"] == pytest.approx(0.4, abs=1e-4)
    assert figures["overstress_v"] == pytest.approx(0.4, abs=1e-4)
    assert "junction bias +0.400 V at x1.xn" in printed


def test_pfet_polarity(tmp_path, capsys):
    # A pfet whose drain sits 0.2 V above its well is forward-biased; the
    # same voltage on an nfet's drain is reverse bias.
    devices = [("x2.xp", "pfet_01v8_lvt", "x2.drain", "vdd", "vdd", "vdd")]
    figures, _ = run(tmp_path, devices, {"vdd": SUPPLY, "x2.drain": SUPPLY + 0.2}, capsys)
    assert figures["forward_bias_v"] == pytest.approx(0.2, abs=1e-4)
    devices = [("x2.xn", "nfet_01v8", "x2.drain", "0", "0", "0")]
    figures, _ = run(tmp_path, devices, {"vdd": SUPPLY, "x2.drain": SUPPLY - 0.5}, capsys)
    assert figures["forward_bias_v"] == 0.0


def test_well_below_substrate(tmp_path, capsys):
    devices = [("x3.xp", "pfet_01v8", "x3.node", "x3.node", "x3.node", "x3.well")]
    figures, _ = run(tmp_path, devices, {"vdd": SUPPLY, "x3.node": -0.3, "x3.well": -0.3}, capsys)
    assert figures["forward_bias_v"] == pytest.approx(0.3, abs=1e-4)


def test_bootstrapped_gate_to_bulk_is_not_judged_while_on(tmp_path, capsys):
    # Gate at vin + vdd over a grounded bulk, channel on: only Vgs counts.
    devices = [("x4.xn", "nfet_01v8", "x4.plate", "x4.boot", "x4.vin", "0")]
    figures, _ = run(tmp_path, devices, {"vdd": SUPPLY, "x4.boot": 1.15 + SUPPLY, "x4.vin": 1.15, "x4.plate": 1.15},
                     capsys)
    assert figures["overstress_v"] == 0.0


def test_gate_to_bulk_is_judged_while_off(tmp_path, capsys):
    # The same gate voltage over a channel that is off (source and drain
    # above the gate) stresses the oxide against the bulk.
    devices = [("x5.xp", "pfet_01v8", "x5.a", "x5.gate", "x5.a", "vdd")]
    figures, _ = run(tmp_path, devices, {"vdd": SUPPLY, "x5.gate": -0.3, "x5.a": -0.3}, capsys)
    assert figures["overstress_v"] == pytest.approx(0.3, abs=1e-4)


def test_thick_and_capacitor_devices_are_not_judged(tmp_path, capsys):
    devices = INVERTER + [("x6.xhv", "nfet_g5v0d10v5", "x6.high", "0", "0", "0")]
    figures, printed = run(tmp_path, devices, {"vdd": SUPPLY, "x1.in": 0.0, "x1.out": SUPPLY, "x6.high": 4.0}, capsys)
    assert figures["overstress_v"] == 0.0
    assert "2 devices" in printed


def test_worst_device_in_either_order(tmp_path, capsys):
    small = ("x7.xa", "nfet_01v8", "x7.a", "0", "0", "0")
    large = ("x7.xb", "nfet_01v8", "x7.b", "0", "0", "0")
    nodes = {"vdd": SUPPLY, "x7.a": SUPPLY + 0.15, "x7.b": SUPPLY + 0.35}
    for devices in ([small, large], [large, small]):
        figures, printed = run(tmp_path, devices, nodes, capsys)
        assert figures["overstress_v"] == pytest.approx(0.35, abs=1e-4)
        assert "at x7.xb" in printed


def test_worst_time_in_either_order(tmp_path, capsys):
    for trace in ([2.1, 2.3, 2.0, 2.0], [2.0, 2.0, 2.3, 2.1]):
        figures, _ = run(tmp_path, INVERTER, {"vdd": SUPPLY, "x1.in": 0.0, "x1.out": trace}, capsys)
        assert figures["overstress_v"] == pytest.approx(2.3 - SUPPLY, abs=1e-4)


def test_supply_follows_the_record(tmp_path, capsys):
    # 2.0 V is an excess at vdd = 1.62 V and none at 1.98 V.
    figures, _ = run(tmp_path, INVERTER, {"vdd": 1.62, "x1.in": 0.0, "x1.out": 2.0}, capsys)
    assert figures["overstress_v"] == pytest.approx(0.38, abs=1e-4)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_only_named_instances_are_judged(tmp_path, capsys):
    devices = INVERTER + [("x8.xn", "nfet_01v8", "x8.high", "0", "0", "0")]
    write_listing(tmp_path / "run.sp", devices)
    write_nodes(tmp_path / "nodes.txt", {"vdd": SUPPLY, "x1.in": 0.0, "x1.out": SUPPLY, "x8.high": 2.5})
    assert device_stress.main(["--dir", str(tmp_path), "--netlist", "run.sp", "--within", "X1"]) == 0
    assert "overstress_v = 0.0000" in capsys.readouterr().out


def test_ports_map_to_the_outer_nodes(tmp_path):
    (tmp_path / "run.sp").write_text("""deck
.subckt inner a b vss
Xn a b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt outer in vdd vss
Xfirst in mid vss inner
Xp mid in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84
+ l=0.35
.ends
Xtop node vdd 0 outer
.end
""")
    devices = device_stress.read_devices([tmp_path / "run.sp"])
    assert devices == [("xtop.xfirst.xn", "n", "node", "xtop.mid", "0", "0"),
                       ("xtop.xp", "p", "xtop.mid", "node", "vdd", "vdd")]


def test_port_count_mismatch_fails(tmp_path):
    (tmp_path / "run.sp").write_text(".subckt inner a b\nXn a b 0 0 sky130_fd_pr__nfet_01v8\n.ends\nX1 n1 inner\n")
    with pytest.raises(device_stress.StressError, match="ports"):
        device_stress.read_devices([tmp_path / "run.sp"])


def test_missing_netlist_fails(tmp_path):
    write_nodes(tmp_path / "nodes.txt", {"vdd": SUPPLY})
    assert device_stress.main(["--dir", str(tmp_path), "--netlist", "run.sp"]) == 1


def test_missing_nodes_fail(tmp_path):
    write_listing(tmp_path / "run.sp", INVERTER)
    assert device_stress.main(["--dir", str(tmp_path), "--netlist", "run.sp"]) == 1


def test_missing_node_fails(tmp_path):
    write_listing(tmp_path / "run.sp", INVERTER)
    write_nodes(tmp_path / "nodes.txt", {"vdd": SUPPLY, "x1.in": 0.0})
    assert device_stress.main(["--dir", str(tmp_path), "--netlist", "run.sp"]) == 1


def test_netlist_without_devices_fails(tmp_path):
    write_listing(tmp_path / "run.sp", [])
    write_nodes(tmp_path / "nodes.txt", {"vdd": SUPPLY})
    assert device_stress.main(["--dir", str(tmp_path), "--netlist", "run.sp"]) == 1


def test_garbled_nodes_fail(tmp_path):
    write_listing(tmp_path / "run.sp", INVERTER)
    write_nodes(tmp_path / "nodes.txt", {"vdd": SUPPLY, "x1.in": 0.0, "x1.out": SUPPLY})
    lines = (tmp_path / "nodes.txt").read_text().splitlines()
    lines[2] = lines[2].replace("e", "q", 1)
    (tmp_path / "nodes.txt").write_text("\n".join(lines) + "\n")
    assert device_stress.main(["--dir", str(tmp_path), "--netlist", "run.sp"]) == 1
