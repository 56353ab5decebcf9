import gzip

import pytest

from conftest import CASES, snapshot
from uvdrop import kit
from uvdrop.corners import CORNERS, condition_name, corner
from uvdrop.errors import UvdropError

def test_convert_lines_renames_devices_and_drops_width_on_device_lines_only():
    lines = [
        "M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027",
        "m1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 w=8.1e-08 nfin=3",
        "",
        "r1 6 8 10.3626 $w=1.39091e-08 $l=4.95e-08 $layer=M1 $thickness=3.6e-08 $X=0.027",
        "+ $Y=0.234 $X2=0.027 $Y2=0.1845",
        "c1 1 vss 0.00931856f $X=0.072 $Y=0.135",
        "* M2 W=1e-08 in a comment",
    ]
    assert kit.convert_lines(lines) == [
        "N0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3 $X=0.071 $Y=0.027",
        "N1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=3",
        "",
        "r1 6 8 10.3626 $w=1.39091e-08 $l=4.95e-08 $layer=M1 $thickness=3.6e-08 $X=0.027",
        "+ $Y=0.234 $X2=0.027 $Y2=0.1845",
        "c1 1 vss 0.00931856f $X=0.072 $Y=0.135",
        "* M2 W=1e-08 in a comment",
    ]


def test_convert_cell_takes_the_cell_and_its_parasitic_subcircuits():
    text = "\n".join(
        [
            ".subckt PM_INVx1_ASAP7_75t_R%A vss 22 10",
            "r1 22 10 1.5 $w=1.3e-08",
            ".ends",
            ".subckt INVx1_ASAP7_75t_R VSS VDD A Y",
            "M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3",
            "x_PM_INVx1_ASAP7_75t_R%A vss A 10 PM_INVx1_ASAP7_75t_R%A",
            ".ends",
            ".subckt INVx2_ASAP7_75t_R VSS VDD A Y",
            "M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3",
            ".ends",
        ]
    )
    converted, ports = kit.convert_cell(kit.subcircuits(text), "INVx1_ASAP7_75t_R")
    assert ports == ["VSS", "VDD", "A", "Y"]
    assert converted.index(".subckt PM_INVx1_ASAP7_75t_R%A") < converted.index(".subckt INVx1_ASAP7_75t_R")
    assert "N0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3" in converted
    assert "$w=1.3e-08" in converted
    assert "INVx2" not in converted
    with pytest.raises(UvdropError, match="not in the kit netlist"):
        kit.convert_cell(kit.subcircuits(text), "nokit")


def test_liberty_header_reads_units_thresholds_and_conditions():
    header = kit.liberty_header((CASES / "header_good.lib").read_text())
    assert header["time_unit"] == "1ps"
    assert header["capacitive_load_unit"] == [1.0, "ff"]
    assert header["slew_lower_threshold_pct_rise"] == 10.0
    assert header["slew_upper_threshold_pct_fall"] == 90.0
    assert header["operating_conditions"] == "PVT_0P7V_25C"
    assert header["condition_voltage"] == 0.7


@pytest.mark.parametrize(
    "name, problem",
    [
        ("header_missing_attribute.lib", "no time_unit"),
        ("header_unclosed_group.lib", "garbled Liberty header"),
    ],
)
def test_garbled_liberty_header_raises(name, problem):
    path = CASES / name
    with pytest.raises(UvdropError, match=problem) as raised:
        kit.liberty_header(path.read_text(), path)
    assert name in str(raised.value)


def test_header_without_a_cell_group_raises():
    text = (CASES / "header_good.lib").read_text().split("  cell (")[0]
    with pytest.raises(UvdropError, match="no cell group follows it"):
        kit.liberty_header(text)


def test_unclosed_cell_group_raises():
    text = (CASES / "header_good.lib").read_text().rstrip().rstrip("}").rstrip().rstrip("}")
    with pytest.raises(UvdropError, match="cell CASEx1 is not closed"):
        kit.cell_index_vectors(text, "CASEx1")


def test_unreadable_kit_liberty_raises(tmp_path):
    path = tmp_path / "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz"
    path.write_text("library (x) {")
    with pytest.raises(UvdropError, match="cannot read kit Liberty"):
        kit.read_liberty_text(path)
    with pytest.raises(UvdropError, match="cannot read kit Liberty"):
        kit.read_liberty_text(tmp_path / "absent.lib")


def test_gzipped_liberty_is_read(tmp_path):
    path = tmp_path / "case.lib.gz"
    text = (CASES / "header_good.lib").read_text()
    with gzip.open(path, "wt") as handle:
        handle.write(text)
    assert kit.read_liberty_text(path) == text


@pytest.mark.parametrize(
    "family, name, first, last",
    [
        ("INVBUF", "INVx8_ASAP7_75t_R", 5.76, 368.64),
        ("SIMPLE", "XNOR2xp5_ASAP7_75t_R", 0.36, 23.04),
        ("AO", "AOI221xp5_ASAP7_75t_R", 0.36, 23.04),
    ],
)
def test_index_vectors_come_from_the_cells_own_tables(family, name, first, last):
    path = kit.kit_liberty(family, "R", "TT")
    index = kit.cell_index_vectors(kit.read_liberty_text(path), name, path)
    assert index["Y"]["load"][0] == first
    assert index["Y"]["load"][-1] == last
    assert index["Y"]["slew"] == [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]


def test_kit_header_has_the_thresholds_the_writer_needs():
    path = kit.kit_liberty("INVBUF", "R", "SS")
    header = kit.liberty_header(kit.read_liberty_text(path), path)
    assert header["time_unit"] == "1ps"
    assert header["input_threshold_pct_rise"] == 50.0
    assert header["slew_derate_from_library"] == 1.0


def test_lef_sizes_of_the_kit():
    sizes = kit.lef_sizes(kit.cell_lef("R"))
    assert sizes["INVx1_ASAP7_75t_R"] == (0.162, 0.27)
    assert sizes["FAx1_ASAP7_75t_R"][1] == 0.27


def test_missing_kit_raises_a_clear_error(tmp_path, monkeypatch):
    empty = tmp_path / "pdk"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    with pytest.raises(UvdropError, match=r"ASAP7 is not installed under \$PDK_ROOT"):
        kit.model_card("TT")

    (empty / "asap7").mkdir()
    with pytest.raises(UvdropError, match="missing kit file: model card .*7nm_TT.pm"):
        kit.model_card("TT")
    with pytest.raises(UvdropError, match="missing kit file: OSDI module"):
        kit.osdi_module()
    with pytest.raises(UvdropError, match="missing kit file: cell netlist"):
        kit.cell_netlist("R")

    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(UvdropError, match=r"\$PDK_ROOT is not set"):
        kit.osdi_module()


def test_missing_platform_raises_a_clear_error(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(UvdropError, match="platform is missing"):
        kit.cell_lef("R")
    (tmp_path / "platforms" / "asap7" / "lib" / "NLDM").mkdir(parents=True)
    (tmp_path / "platforms" / "asap7" / "lef").mkdir()
    with pytest.raises(UvdropError, match="missing kit file: no Liberty"):
        kit.kit_liberty("INVBUF", "R", "TT")
    with pytest.raises(UvdropError, match="missing kit file: no LEF"):
        kit.cell_lef("R")


def test_build_kit_with_a_missing_kit_writes_nothing(tmp_path, monkeypatch, catalogue):
    (tmp_path / "pdk").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    out = tmp_path / "kit"
    with pytest.raises(UvdropError, match="ASAP7 is not installed"):
        kit.build_kit(catalogue, "R", [CORNERS["tt_630mv_25c"]], out)
    assert not out.exists()


def test_unknown_flavour_raises():
    with pytest.raises(UvdropError, match="unknown flavour 'nokit'"):
        kit.vt_name("nokit")


def test_unknown_corner_raises():
    with pytest.raises(UvdropError, match="unknown corner 'nokit'"):
        corner("nokit")


@pytest.mark.parametrize(
    "vdd, temp, name",
    [(0.63, 25, "PVT_0P63V_25C"), (0.665, 25, "PVT_0P665V_25C"), (0.7, 0, "PVT_0P7V_0C"), (0.56, 100, "PVT_0P56V_100C")],
)
def test_condition_names(vdd, temp, name):
    assert condition_name(vdd, temp) == name


def test_droop_corners_sit_below_their_nominal_supply():
    for entry in CORNERS.values():
        droop = round(entry.nominal_vdd - entry.vdd, 3)
        assert droop in (0.0, 0.035, 0.07)
        assert entry.kit_ships == (droop == 0.0)


def test_kit_stops_on_trip_points_that_the_measurement_cannot_hold(catalogue, tmp_path, monkeypatch):
    read = kit.liberty_header

    def off_level(text, path="<text>"):
        values = read(text, path)
        values["slew_lower_threshold_pct_rise"] = 35.0
        return values

    monkeypatch.setattr(kit, "liberty_header", off_level)
    out = tmp_path / "kit"
    with pytest.raises(UvdropError, match="slew_lower_threshold_pct_rise is 35%, which is not one of the ECSM"):
        kit.build_kit(catalogue, "R", [CORNERS["tt_630mv_25c"]], out)
    assert not out.exists()
