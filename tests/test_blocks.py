import pytest

from tools import blocks


OTA_LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
transient end: cmc 0.41 output cm 0.601 vcm 0.6
gain_db = 66.8976
gbw_mhz = 7.6762
output 0.15 v per side: differential 0.298876 cm error 0.0019978
gain_db_swing_300 = 61.047
gain_db_swing = 61.047
gain_db_swing_600 = 36.843
"""

NAMES = ["gain_db", "gain_db_swing_300", "gain_db_swing_600"]


def test_known_figures():
    found = blocks.read_figures(OTA_LOG, NAMES)
    assert found == {"gain_db": 66.8976, "gain_db_swing_300": 61.047, "gain_db_swing_600": 36.843}


def test_missing_figure_fails():
    # a deck prints nothing for a swing point whose operating point it rejects
    text = OTA_LOG.replace("gain_db_swing_600 = 36.843\n", "")
    with pytest.raises(blocks.BlockError, match="gain_db_swing_600"):
        blocks.read_figures(text, NAMES)


@pytest.mark.parametrize("field", ["6.6.9", "nan", "inf", "66.9dB", "-"])
def test_garbled_figure_fails(field):
    text = OTA_LOG.replace("gain_db = 66.8976", f"gain_db = {field}")
    with pytest.raises(blocks.BlockError, match="gain_db"):
        blocks.read_figures(text, NAMES)


def test_repeated_figure_fails():
    with pytest.raises(blocks.BlockError, match="twice"):
        blocks.read_figures(OTA_LOG + "gain_db = 60.1\n", NAMES)


def test_aborted_run_fails():
    blocks.check_log(OTA_LOG)
    for line in ["doAnalyses: TRAN:  Timestep too small; time = 1.2e-06",
                 "tran simulation(s) aborted",
                 "Error on line 12 :"]:
        with pytest.raises(blocks.BlockError):
            blocks.check_log(OTA_LOG + line + "\n")


def test_spice_numbers():
    assert blocks.spice_number("25.765u") == pytest.approx(25.765e-6)
    assert blocks.spice_number("1meg") == pytest.approx(1e6)
    assert blocks.spice_number("2p") == pytest.approx(2e-12)
    assert blocks.spice_number("1e-12") == pytest.approx(1e-12)
    with pytest.raises(blocks.BlockError):
        blocks.spice_number("w")


NETLIST = """\
.subckt int1_sw VINP VINN SP SN XP XN OUTP OUTN VSS
X0 ip jp cap_cmim l=25.77u w=25.77u
X1 in jn cap_cmim l=25.77u w=25.77u
X2 VSS VSS cap_cmim l=25.77u w=25.77u
X5 SP ap cap_cmim l=25.77u w=25.77u
X6 SN an cap_cmim
+ l=25.77u w=25.77u
X7 ip jp cap_cmim l=25.77u w=25.77u
X8 SP rp cap_cmim l=25.77u w=25.77u
X9 SN rn cap_cmim l=25.77u w=25.77u
X10 SN XN cap_cmim l=25.77u w=25.77u
X11 XP SP cap_cmim l=25.77u w=25.77u
X12 in jn cap_cmim l=25.77u w=25.77u
Cw0 SP ap 1e-15
.ends int1_sw
.subckt int2_sw VINP VINN SP SN OUTP OUTN VSS
XCSP[1] bp ap cap_cmim w=25.765u l=25.765u m=2
XCREFP bp rp cap_cmim w=25.765u l=25.765u m=1
XCINTP[0] SP OUTP cap_cmim w=25.765u l=25.765u m=1
XCSN[1] bn an cap_cmim w=25.765u l=25.765u m=2
XCREFN bn rn cap_cmim w=25.765u l=25.765u m=1
XCINTN[0] SN OUTN cap_cmim w=25.765u l=25.765u m=1
.ends int2_sw
"""


def test_capacitor_roles_from_the_netlist():
    layout = blocks.capacitor_layout(NETLIST)
    assert [len(side) for side in layout["cint1"]] == [2, 2]
    assert [len(side) for side in layout["cs1"]] == [1, 1]
    assert [len(side) for side in layout["ccds1"]] == [1, 1]
    assert layout["cs2"][0] == [(pytest.approx(25.765e-6), pytest.approx(25.765e-6), 2)]
    # parasitic C elements and the dummy units at VSS belong to no role
    assert sum(len(side) for sides in layout.values() for side in sides) == 16


def test_missing_capacitor_fails():
    text = NETLIST.replace("X8 SP rp cap_cmim l=25.77u w=25.77u\n", "")
    with pytest.raises(blocks.BlockError, match="cref1"):
        blocks.capacitor_layout(text)


def test_missing_subcircuit_fails():
    text = NETLIST.split(".subckt int2_sw")[0]
    with pytest.raises(blocks.BlockError, match="int2_sw"):
        blocks.capacitor_layout(text)


def test_parameter_file():
    text = blocks.format_parameters({"kt_noise": 1, "cs1": 9.9988e-12, "temp_k": 300.15,
                                     "ota1_gain_db_0": 66.8976})
    assert text == "temp_k 300.15\ncs1 9.9988e-12\nota1_gain_db_0 66.8976\nkt_noise 1\n"


def test_parameter_file_is_read_back_by_name(tmp_path):
    path = tmp_path / "model.params"
    blocks.write_parameters(path, {"comp_offset": -1e-3, "int1_loss": 7.6e-5}, "block runs at typ")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    assert dict(line.split() for line in lines) == {"comp_offset": "-0.001", "int1_loss": "7.6e-05"}


@pytest.mark.parametrize("params", [{"ota3_gain_db_0": 60.0}, {"comp_offset": float("nan")},
                                    {"vref": float("inf")}, {"cs1": "ten"}, {"cs1": None}])
def test_bad_parameter_fails(params):
    with pytest.raises(blocks.BlockError):
        blocks.format_parameters(params)


def test_project_deck_replaces_one_param():
    body = blocks.project_deck("noise.sp", {"cs": "9.9e-12", "cref": "1.98e-12"})
    assert ".param cs=9.9e-12 cref=1.98e-12" in body
    assert not any(line.startswith("in-band") for line in body)


def test_project_deck_makes_includes_absolute():
    body = blocks.project_deck("int1_leak.sp")
    includes = [line for line in body if line.startswith(".include")]
    assert includes and all(line.split()[1].startswith(str(blocks.ROOT)) for line in includes)


def test_project_deck_refuses_an_absent_param():
    with pytest.raises(blocks.BlockError, match="cload"):
        blocks.project_deck("noise.sp", {"cload": "1p"})


def test_corner_needs_its_environment():
    with pytest.raises(blocks.BlockError, match="SIGNOFF_HEADER"):
        blocks.Corner.from_environment({"SIGNOFF_DIR": "/tmp"})
