import pathlib

import pytest

from sukfe import extracted

SPICE = pathlib.Path(__file__).resolve().parents[1] / "spice"


def drawn_netlist(tmp_path, *, drop=None, split=("xota.xm1",)):
    """The stage as Magic would write it: numbered devices, x_n nets, split devices, a dummy and a wiring cap."""
    devices = extracted.flatten(extracted.read_schematic(SPICE), "lna")
    lines = [".subckt lna vdda vss inp inn outp outn fbp fbn cmo cmi fs ib_ota ib_cm ib_pr"]
    count = 0
    for device in devices:
        if device["name"] == drop:
            continue
        nets = [net.replace(".", "_") for net in device["nets"]]
        values = dict(device["values"])
        pieces = 2 if device["name"] in split else 1
        for piece in range(pieces):
            if device["model"] in extracted.MOS:
                width = extracted.number(values["w"]) / pieces
                order = nets if piece == 0 else [nets[2], nets[1], nets[0], nets[3]]
                text = f"w={width * 1e6:g}u l={values['l']} as=0.2p ad=0.3p ps=1u pd=2u pre_layout=0"
            else:
                order = nets
                text = f"l={values['l']} w={values['w']}"
            lines.append(f"X{count} {' '.join(order)} {device['model']} {text}")
            count += 1
    lines.append(f"X{count} cms cms cms cms sg13_lv_pmos w=3u l=0.5u pre_layout=0")
    lines.append("Cw0 sump vss 1.5e-15")
    lines.append(".ends lna")
    path = tmp_path / "lna.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def instances(lines):
    return {line.split()[0]: line.split() for line in lines if line.startswith("x")}


def test_split_device_is_joined_under_its_schematic_name(tmp_path):
    _, lines, _, _ = extracted.rename(SPICE, drawn_netlist(tmp_path))
    found = instances(lines)
    pair = found["xota.xm1"]
    assert pair[1:6] == ["xota_foldn", "sump", "xota_tail", "cms", "sg13_lv_pmos"]
    assert "w=6u" in pair and "ng=2" in pair and "pre_layout=0" in pair
    # the second half was drawn with drain and source swapped, so its junction areas change sides
    assert "as=0.5p" in pair and "ad=0.5p" in pair


def test_nets_and_caps_keep_schematic_names(tmp_path):
    _, lines, _, _ = extracted.rename(SPICE, drawn_netlist(tmp_path))
    found = instances(lines)
    assert found["xcp50"][1:3] == ["sump", "inp"]
    assert found["xrp1.xp1"][3] == "xrp1_mid"
    assert "Cw0 sump vss 1.5e-15" in lines
    assert any(name.startswith("xdummy") for name in found)


def test_missing_device_is_refused(tmp_path):
    with pytest.raises(ValueError, match="xota.xmt"):
        extracted.rename(SPICE, drawn_netlist(tmp_path, drop="xota.xmt"))
