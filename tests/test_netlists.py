from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def subckt(path, name):
    """Ports and (name, nodes, model) of every line of one subcircuit, continuation lines joined."""
    lines, inside, ports = [], False, None
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        fields = line.split()
        if fields[0].lower() == ".subckt" and fields[1] == name:
            inside, ports = True, fields[2:]
            continue
        if inside and fields[0].lower().startswith(".ends"):
            break
        if inside:
            lines.append(line)
    assert ports is not None, f"{name} not found in {path}"
    return ports, [line.split() for line in lines]


def test_probed_top_is_the_top_with_its_breaks_joined():
    ports, top = subckt(ROOT / "design" / "tsubiasref.spice", "tsubiasref")
    probed_ports, probed = subckt(ROOT / "benches" / "probed.spice", "tsubiasref_probed")
    assert probed_ports[:len(ports)] == ports
    joined = {"PGA": "PG", "PGS": "PG", "XS": "X", "VDDC": "VDD"}
    assert set(probed_ports[len(ports):]) == set(joined) | {"PG", "X"}
    rewired = [[joined.get(field, field) for field in line] for line in probed]
    assert sorted(rewired) == sorted(top)


def test_top_instances_every_leaf_cell_once():
    _, top = subckt(ROOT / "design" / "tsubiasref.spice", "tsubiasref")
    models = sorted(line[-1] for line in top if line[0].upper().startswith("X"))
    assert models == sorted(["bandgap_core", "bandgap_amplifier", "startup", "converter", "trim_resistor"])


def test_leaf_ports_match_the_instances():
    _, top = subckt(ROOT / "design" / "tsubiasref.spice", "tsubiasref")
    for line in top:
        if not line[0].upper().startswith("X"):
            continue
        ports, _ = subckt(ROOT / "design" / f"{line[-1]}.spice", line[-1])
        assert len(ports) == len(line) - 2, line[-1]


def test_no_multiplier_on_own_subcircuits():
    own = {path.stem for path in (ROOT / "design").glob("*.spice")}
    for path in (ROOT / "design").glob("*.spice"):
        for name in own:
            try:
                _, body = subckt(path, name)
            except AssertionError:
                continue
            for line in body:
                if line[0].upper().startswith("X") and line[-1] in own:
                    assert not any(field.lower().startswith("m=") for field in line), line


def test_npn_pair_is_sixteen_to_one_hundred_twenty_eight_separate_devices():
    _, core = subckt(ROOT / "design" / "bandgap_core.spice", "bandgap_core")
    for prefix, count in (("XQ1", 16), ("XQ2", 128)):
        devices = [line for line in core if line[0].upper().startswith(prefix + "_")]
        assert len(devices) == count, prefix
        assert all("npn13G2" in line for line in devices)
        assert all("Nx=1" in line for line in devices)
        assert all(not any(field.lower().startswith("m=") for field in line) for line in devices)
