# Schematic writer tests
import re
import tomllib
from pathlib import Path

import pytest

from bucketvernier import __main__ as cli
from bucketvernier import design, netlist
from designfile import dump

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "coarse_tdc.toml"


def devices(text):
    found = []
    for line in text.splitlines():
        if line.startswith("XM"):
            name, drain, gate, source, bulk, model, *params = line.split()
            values = dict(item.split("=") for item in params)
            found.append((name, drain, gate, source, bulk, model, values))
    return found


def width(values):
    return float(values["w"].rstrip("u"))


@pytest.fixture(scope="module")
def sizes():
    return design.load(DESIGN)


def test_every_cell_is_written(tmp_path):
    written = netlist.write_all(DESIGN, tmp_path)
    print("wrote", [path.name for path in written])
    assert sorted(path.stem for path in written) == sorted(netlist.CELLS)
    for path in written:
        text = path.read_text()
        header = re.search(r"^\.subckt (\S+) (.*)$", text, re.M)
        assert header.group(1) == path.stem
        assert header.group(2) == netlist.PORTS[path.stem]
        assert " m=" not in text


def gate_width(found, node, prefix):
    """Total NMOS width on a node of the instances whose name starts with prefix."""
    return sum(width(v) for name, d, g, s, b, model, v in found
               if g == node and model.endswith("nmos") and re.fullmatch(rf"{prefix}(_\d+)?", name))


def test_stage_loads_each_node_with_the_other_line(sizes):
    start = sizes["start"]["nmos"]
    stop = sizes["stop"]["nmos"]
    for edge in ("fall", "rise"):
        found = devices(netlist.subckt(f"stage_{edge}", sizes))
        loads = {name: gate_width(found, node, name) for node, name in
                 (("SIN", "XMSTARTN"), ("SIN", "XMDUMSN"), ("TIN", "XMSTOPN"), ("TIN", "XMDUMTN"))}
        print(edge, "NMOS gate width on each node", loads)
        assert loads["XMSTARTN"] == pytest.approx(start.w * start.count)
        assert loads["XMDUMSN"] == pytest.approx(stop.w * stop.count)
        assert loads["XMSTOPN"] == pytest.approx(stop.w * stop.count)
        assert loads["XMDUMTN"] == pytest.approx(start.w * start.count)
        on_start = sorted(width(v) for name, d, g, s, b, model, v in found if g == "SIN" and model.endswith("nmos"))
        on_stop = sorted(width(v) for name, d, g, s, b, model, v in found if g == "TIN" and model.endswith("nmos"))
        assert on_start == on_stop


def test_trim_bank_is_binary_weighted(sizes):
    found = devices(netlist.subckt("trim", sizes))
    for kind, model in (("ncap", "sg13_lv_nmos"), ("pcap", "sg13_lv_pmos")):
        unit = sizes["trim"][kind]
        caps = [v for name, d, g, s, b, m, v in found if g == "NODE" and m == model]
        weights = [width(v) / unit.w for v in caps]
        print(kind, "capacitor weights", weights)
        assert weights == pytest.approx([2**bit for bit in range(netlist.TRIM_BITS)] * unit.count)


def test_trim_switches_sit_on_their_rails(sizes):
    found = devices(netlist.subckt("trim", sizes))
    for name, drain, gate, source, bulk, model, values in found:
        if gate.startswith("TRIMB"):
            expected = "VDD" if model == netlist.PMOS else "VSS"
        elif gate.startswith("TRIM"):
            expected = "VSS" if model == netlist.NMOS else "VDD"
        else:
            continue
        print(name, gate, model, "source", source)
        assert source == expected


def test_trim_capacitors_see_the_node_and_their_own_switch(sizes):
    found = devices(netlist.subckt("trim", sizes))
    for name, drain, gate, source, bulk, model, values in found:
        if gate != "NODE":
            continue
        assert drain == source
        prefix = "SN" if model == netlist.NMOS else "SP"
        assert drain.startswith(prefix)
        driven = [g for n, d, g, s, b, m, v in found if d == drain and g != "NODE"]
        print(name, drain, "driven by", driven)
        polarity = "TRIM" if prefix == "SN" else "TRIMB"
        assert driven == [f"{polarity}{drain[2:]}"] * 2


def test_count_repeats_the_instance(tmp_path):
    data = tomllib.loads(DESIGN.read_text())
    data["start"]["pmos"]["count"] = 3
    data["start"]["nmos"]["count"] = 3
    sizes = design.parse(dump(data))
    found = devices(netlist.subckt("stage_fall", sizes))
    copies = [name for name, *rest in found if name.startswith("XMSTARTP")]
    print("START pmos copies", copies)
    assert copies == ["XMSTARTP_0", "XMSTARTP_1", "XMSTARTP_2"]


def test_arbiter_is_symmetric(sizes):
    found = devices(netlist.subckt("arb_nand", sizes))
    on_a = sorted((model, width(v)) for name, d, g, s, b, model, v in found if g == "A")
    on_b = sorted((model, width(v)) for name, d, g, s, b, model, v in found if g == "B")
    print("A gates", on_a, "B gates", on_b)
    assert on_a and on_a == on_b


def test_taps_drive_from_their_own_sections(sizes):
    fall = devices(netlist.subckt("stage_fall", sizes))
    rise = devices(netlist.subckt("stage_rise", sizes))
    first = sizes["tap"]["nmos"].w
    second = sizes["relay"]["nmos"].w
    assert [width(v) for n, d, g, s, b, m, v in fall if n == "XMTAPSN"] == [first]
    assert [width(v) for n, d, g, s, b, m, v in rise if n == "XMTAPS1N"] == [first]
    assert [width(v) for n, d, g, s, b, m, v in rise if n == "XMTAPS2N"] == [second]


def test_missing_design_writes_nothing(tmp_path, capsys):
    out = tmp_path / "cells"
    status = cli.main(["netlist", "--design", str(tmp_path / "absent.toml"), "--out", str(out)])
    assert status == 2
    assert "does not exist" in capsys.readouterr().err
    assert not out.exists()


def test_wrong_kit_writes_nothing(tmp_path, capsys):
    bad = tmp_path / "nokit.toml"
    bad.write_text(DESIGN.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    out = tmp_path / "cells"
    assert cli.main(["netlist", "--design", str(bad), "--out", str(out)]) == 2
    assert "nokit" in capsys.readouterr().err
    assert not out.exists()

