# ============================================================================
# test_measure.py    tests of the benches' measurement code
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import curves, holdop, readback, snm, spice, supply, trimcodes  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# ---------------------------------------------------------------- read-back
def test_checkerboard_alternates_by_row_and_column():
    assert readback.checkerboard(0) == 0xAAAA
    assert readback.checkerboard(1) == 0x5555
    assert readback.checkerboard(0, inverse=True) == 0x5555


def test_word_errors_counts_each_wrong_bit():
    volts = [1.8 if (0x00F0 >> bit) & 1 else 0.0 for bit in range(16)]
    assert readback.word_errors(0x00F0, volts, 1.8) == 0
    # two bits read inverted: a swapped polarity would give 16
    volts[0], volts[4] = 1.8, 0.0
    assert readback.word_errors(0x00F0, volts, 1.8) == 2
    assert readback.word_errors(0xFF0F, volts, 1.8) == 14


def test_undecided_level_is_an_error():
    volts = [0.0] * 16
    volts[3] = 0.9
    assert readback.word_errors(0, volts, 1.8) == 1
    assert readback.word_errors(1 << 3, volts, 1.8) == 1


def test_count_errors_refuses_missing_reads():
    with pytest.raises(ValueError):
        readback.count_errors({0: 0, 1: 0}, {0: [0.0] * 16}, 1.8)
    with pytest.raises(ValueError):
        readback.word_errors(0, [0.0] * 15, 1.8)


def test_stored_word_reads_qb():
    q = [1.8, 0.2] + [1.8] * 14
    qb = [0.2, 1.8] + [0.2] * 14
    assert readback.stored_word(q, qb) == 0b10


# ---------------------------------------------------------------- SNM
RAMP = [(0.0, 0.0), (100.0, 0.0), (200.0, -0.9), (400.0, 0.9)]


def test_ramp_value_interpolates_with_sign():
    assert snm.ramp_value(RAMP, 50.0) == pytest.approx(0.0)
    assert snm.ramp_value(RAMP, 150.0) == pytest.approx(-0.45)
    assert snm.ramp_value(RAMP, 350.0) == pytest.approx(0.45)


def test_flip_snm_is_noise_at_the_crossing():
    # a flip 20 s into the first push is at 0.18 V, not 0.36 or -0.18
    assert snm.flip_snm(RAMP, 120.0, (100.0, 200.0)) == pytest.approx(0.18)
    assert snm.flip_snm(RAMP, 320.0, (300.0, 400.0)) == pytest.approx(0.18)


def test_flip_outside_its_push_fails():
    with pytest.raises(ValueError):
        snm.flip_snm(RAMP, 90.0, (100.0, 200.0))
    with pytest.raises(ValueError):
        snm.flip_snm(RAMP, 250.0, (300.0, 400.0))
    with pytest.raises(ValueError):
        snm.ramp_value(RAMP, 500.0)
    with pytest.raises(ValueError):
        snm.ramp_value([(0.0, 0.0)], 0.0)


def test_cell_snm_takes_the_worse_state_in_either_order():
    assert snm.cell_snm(0.15, 0.12) == pytest.approx(0.12)
    assert snm.cell_snm(0.12, 0.15) == pytest.approx(0.12)
    with pytest.raises(ValueError):
        snm.cell_snm(-0.01, 0.12)


def test_noisy_cell_rewires_the_four_cross_coupled_gates():
    import butterfly
    netlist = """.subckt critail_bitcell WWL RWL WBL WBLB RBL VG VDDA VSS
XM1 Q QB VG VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3
XM2 QB Q VG VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3
XM3 Q QB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt l=1 w=0.42
XM4 QB Q VDDA VDDA sky130_fd_pr__pfet_01v8_hvt l=1 w=0.42
XM8 A QB VG VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3
.ends
"""
    cell = butterfly.noisy_cell(netlist)
    assert "XM1 Q QBN VG VSS" in cell and "XM3 Q QBN VDDA VDDA" in cell
    assert "XM2 QB QN VG VSS" in cell and "XM4 QB QN VDDA VDDA" in cell
    # the read foot stays on QB itself
    assert "XM8 A QB VG VSS" in cell
    with pytest.raises(ValueError):
        butterfly.noisy_cell(netlist.replace("XM2 QB Q VG", "XM2 QB X VG"))


# ---------------------------------------------------------------- ngspice output
def test_read_values_takes_name_equals_number():
    text = "access_ns = 1.25e+00\n@m.x1.msky130_fd_pr__nfet_01v8[id] = -2e-12\nnoise here\n"
    values = spice.read_values(text)
    assert values["access_ns"] == pytest.approx(1.25)
    assert values["@m.x1.msky130_fd_pr__nfet_01v8[id]"] == pytest.approx(-2e-12)


def test_read_values_refuses_nan():
    with pytest.raises(spice.SimulationError):
        spice.read_values("vg = nan\n")


def test_require_names_the_missing_value():
    with pytest.raises(spice.SimulationError, match="b_missing"):
        spice.require({"a": 1.0}, ["a", "b_missing"])


def test_check_log_fails_on_errors_and_transient_op():
    spice.check_log("Warning: gmin stepping failed\nNote: Starting source stepping\n")
    with pytest.raises(spice.SimulationError):
        spice.check_log("Error: no such vector v(x)\n")
    with pytest.raises(spice.SimulationError):
        spice.check_log("Note: Transient op started\n")
    with pytest.raises(spice.SimulationError):
        spice.check_log("doAnalyses: TRAN:  Timestep too small\n")


# ---------------------------------------------------------------- hold operating point
def test_junction_volts_sums_both_junctions_of_every_block():
    text = (CASES / "show_two_blocks.txt").read_text()
    # |vbs| + |vbs - vds|: 0.5 + 1.5, 0 + 1.8, 0.2 + 0.5, 0.1 + 0.5
    assert holdop.junction_volts(text) == pytest.approx(5.1)
    assert holdop.read_floor(text, 1e-17) == pytest.approx(5.1e-17)


def test_junction_volts_refuses_ragged_or_empty_tables():
    with pytest.raises(ValueError):
        holdop.junction_volts((CASES / "show_ragged.txt").read_text())
    with pytest.raises(ValueError):
        holdop.junction_volts("no table here\n")


def test_off_shares_split_pfets_from_nfets():
    # a pfet's vgs and vds as ngspice prints them, with the sign of its type
    devices = [("m.a.msky130_fd_pr__pfet_01v8_hvt", "p"), ("m.b.msky130_fd_pr__nfet_01v8", "n"),
               ("m.c.msky130_fd_pr__nfet_01v8", "n")]
    values = {"@m.a.msky130_fd_pr__pfet_01v8_hvt[id]": -3e-12,
              "@m.a.msky130_fd_pr__pfet_01v8_hvt[vgs]": 0.0,
              "@m.a.msky130_fd_pr__pfet_01v8_hvt[vds]": 1.8,
              "@m.b.msky130_fd_pr__nfet_01v8[id]": 5e-12, "@m.b.msky130_fd_pr__nfet_01v8[vgs]": 0.0,
              "@m.b.msky130_fd_pr__nfet_01v8[vds]": 1.8,
              "@m.c.msky130_fd_pr__nfet_01v8[id]": 1e-4, "@m.c.msky130_fd_pr__nfet_01v8[vgs]": 1.8,
              "@m.c.msky130_fd_pr__nfet_01v8[vds]": 0.1}
    pmos, nmos = holdop.off_shares(values, devices, 1.8)
    assert pmos == pytest.approx(3e-12)
    assert nmos == pytest.approx(5e-12)
    del values["@m.b.msky130_fd_pr__nfet_01v8[vgs]"]
    with pytest.raises(ValueError):
        holdop.off_shares(values, devices, 1.8)


def test_off_shares_take_the_source_from_either_terminal():
    # an off nfet listed drain last: vgs -1.8 against its high terminal, 0 against the low one
    devices = [("m.d.msky130_fd_pr__nfet_01v8", "n"), ("m.e.msky130_fd_pr__pfet_01v8", "p")]
    values = {"@m.d.msky130_fd_pr__nfet_01v8[id]": -2e-12, "@m.d.msky130_fd_pr__nfet_01v8[vgs]": -1.8,
              "@m.d.msky130_fd_pr__nfet_01v8[vds]": -1.8,
              # an on pfet listed with its source at the low end, signs of its type
              "@m.e.msky130_fd_pr__pfet_01v8[id]": 1e-5, "@m.e.msky130_fd_pr__pfet_01v8[vgs]": 0.0,
              "@m.e.msky130_fd_pr__pfet_01v8[vds]": -1.8}
    pmos, nmos = holdop.off_shares(values, devices, 1.8)
    assert nmos == pytest.approx(2e-12)
    assert pmos == 0.0


# ---------------------------------------------------------------- trim codes
def test_trim_codes_table_reads_and_refuses_garbage():
    codes = trimcodes.read_table()
    assert all(0 <= code <= 15 for code in codes.values())
    with pytest.raises(ValueError):
        trimcodes.read_table(CASES / "trim_codes_garbled.csv")
    with pytest.raises(ValueError):
        trimcodes.read_table(CASES / "trim_codes_twice.csv")
    with pytest.raises(ValueError):
        trimcodes.code_for("nokit_corner", environ={})


def test_code_override_for_a_crossing():
    assert trimcodes.code_for("nokit_corner", environ={"SIGNOFF_CODE": "7"}) == 7
    assert trimcodes.code_for("tt", environ={"SIGNOFF_CODE": "0"}) == 0
    for bad in ("16", "-1", "seven"):
        with pytest.raises(ValueError):
            trimcodes.code_for("tt", environ={"SIGNOFF_CODE": bad})


WINDOW_TABLE = """\
# window codes for a test
kind,corner,temp_c,vdd_v,code,status,lowest_retaining,edge_hs_mv,cell_supply_v
trim,ff_hot,-40,1.98,3,gated,1,67,1.2
trim,ff_hot,105,1.98,5,gated,3,139,0.9
trim,ff_hot,105,1.62,4,gated,2,133,0.8
window,ff_hot,105,1.98,2,retains,3,139,0.46
window,sf_cold,75,1.62,2,retains,1,95.7,0.58
"""


def window_table(tmp_path, text=WINDOW_TABLE):
    path = tmp_path / "window_codes.csv"
    path.write_text(text)
    return path


def test_window_selects_the_window_code_of_the_process(tmp_path):
    path = window_table(tmp_path)
    assert trimcodes.read_window(path) == {"ff_hot": 2, "sf_cold": 2}
    chosen = trimcodes.code_for("ff_hot", environ={"SIGNOFF_WINDOW": "1"}, window_path=path)
    assert chosen == 2
    assert trimcodes.code_for("ff_hot", environ={"SIGNOFF_WINDOW": "0"}, window_path=path) \
        == trimcodes.read_table()["ff_hot"]
    assert set(trimcodes.read_window()) == set(trimcodes.read_table())


def test_trim_selects_the_code_kept_at_the_runs_temperature_and_supply(tmp_path):
    path = window_table(tmp_path)
    def trim(temp, vdd):
        environ = {"SIGNOFF_TRIM": "1", "SIGNOFF_TEMP": temp, "SIGNOFF_VDD": vdd}
        return trimcodes.code_for("ff_hot", environ=environ, window_path=path)
    assert trim("-40", "1.98") == 3
    assert trim("105.0", "1.98") == 5
    assert trim("105", "1.62") == 4
    for temp, vdd in (("25", "1.98"), ("-40", "1.62"), ("105", "1.8")):
        with pytest.raises(ValueError):
            trim(temp, vdd)
    with pytest.raises(ValueError):
        trimcodes.code_for("ff_hot", environ={"SIGNOFF_TRIM": "1"}, window_path=path)
    with pytest.raises(ValueError):
        trimcodes.code_for("sf_cold", environ={"SIGNOFF_TRIM": "1", "SIGNOFF_TEMP": "75",
                                               "SIGNOFF_VDD": "1.62"}, window_path=path)
    for product in trimcodes.read_table():
        for temp, vdd in ((25, 1.62), (25, 1.98), (105, 1.62), (105, 1.98)):
            assert 0 <= trimcodes.read_trim(product, temp, vdd) <= 15


def test_garbled_window_table_fails(tmp_path):
    garbled = [WINDOW_TABLE.replace("window,sf_cold,75,1.62,2", "window,sf_cold,75,1.62,two"),
               WINDOW_TABLE.replace("window,sf_cold,75,1.62,2,retains,1,95.7,0.58",
                                    "window,sf_cold,75,1.62,2"),
               WINDOW_TABLE.replace("trim,ff_hot,-40,1.98", "trimmed,ff_hot,-40,1.98"),
               WINDOW_TABLE.replace("trim,ff_hot,-40,1.98", "trim,ff_hot,-40,low"),
               WINDOW_TABLE.replace("window,sf_cold", "window,ff_hot"),
               WINDOW_TABLE.replace("kind,corner", "corner,kind"),
               WINDOW_TABLE.replace("temp_c,vdd_v,", "temp_c,"),
               "kind,corner,temp_c,vdd_v,code,status,lowest_retaining,edge_hs_mv,cell_supply_v\n"]
    for text in garbled:
        with pytest.raises(ValueError):
            trimcodes.read_window(window_table(tmp_path, text))
    twice = WINDOW_TABLE + "trim,ff_hot,105,1.62,6,gated,4,133,0.8\n"
    with pytest.raises(ValueError):
        trimcodes.read_trim("ff_hot", 105, 1.62, window_table(tmp_path, twice))


def test_window_of_a_missing_corner_fails(tmp_path):
    path = window_table(tmp_path)
    with pytest.raises(ValueError):
        trimcodes.code_for("tt", environ={"SIGNOFF_WINDOW": "1"}, window_path=path)
    with pytest.raises(FileNotFoundError):
        trimcodes.code_for("ff_hot", environ={"SIGNOFF_WINDOW": "1"}, window_path=tmp_path / "none.csv")
    for environ in ({"SIGNOFF_WINDOW": "2"}, {"SIGNOFF_WINDOW": "1", "SIGNOFF_CODE": "4"},
                    {"SIGNOFF_TRIM": "1", "SIGNOFF_CODE": "4", "SIGNOFF_TEMP": "-40",
                     "SIGNOFF_VDD": "1.98"},
                    {"SIGNOFF_TRIM": "1", "SIGNOFF_WINDOW": "1", "SIGNOFF_TEMP": "-40",
                     "SIGNOFF_VDD": "1.98"}):
        with pytest.raises(ValueError):
            trimcodes.code_for("ff_hot", environ=environ, window_path=path)


# ---------------------------------------------------------------- stimulus
def pwl_times(text):
    return [float(token.rstrip("n")) for token in text.split()[0::2]]


def test_pwl_keeps_edges_apart_after_a_long_hold():
    from measure import stimulus
    wave = stimulus.Waveform(1)
    wave.set(100e9 + 1030.0, 0)
    times = pwl_times(wave.pwl(1.8))
    assert all(b > a for a, b in zip(times, times[1:]))
    assert times[-1] - times[-2] == pytest.approx(stimulus.EDGE_NS, abs=1e-3)


def test_overlapping_edges_are_refused():
    from measure import stimulus
    wave = stimulus.Waveform(1)
    wave.set(10.0, 0)
    with pytest.raises(ValueError):
        wave.set(10.05, 1)
    with pytest.raises(ValueError):
        wave.pwl(1.8, ramp_ns=20.0)


def test_norton_driver_gives_the_level_across_the_source_resistance():
    from measure import stimulus
    lines = stimulus.Schedule(hold=1, code=5).sources(1.8)
    # 1.8 V behind 1 kOhm is 1.8 mA into the pin, never 1.8 A
    assert "ihold 0 hold pwl(0n 0.0018)" in lines
    assert "icode1 0 code1 pwl(0n 0)" in lines
    assert f"rhold hold 0 {stimulus.SOURCE_OHMS}" in lines


# ---------------------------------------------------------------- row loss
TIMES = [0.0, 10.0, 20.0, 30.0, 40.0]


def test_first_loss_finds_the_cell_under_test():
    # cell 0 falls through a quarter of 0.8 V between 20 and 30 s
    differences = [[0.8, 0.8, 0.6, -0.8, -0.8], [0.7, 0.7, 0.7, 0.7, 0.7]]
    time, cell = snm.first_loss(TIMES, differences, 10.0)
    assert cell == 0
    assert time == pytest.approx(20.0 + 10.0 * (0.6 - 0.2) / 1.4)


def test_first_loss_takes_the_earlier_cell_in_either_order():
    early = [0.8, 0.8, 0.1, 0.0, 0.0]
    late = [0.8, 0.8, 0.8, -0.8, -0.8]
    assert snm.first_loss(TIMES, [late, early], 10.0)[1] == 1
    assert snm.first_loss(TIMES, [early, late], 10.0)[1] == 0


def test_collapsed_neighbour_counts_without_crossing():
    # both nodes settle near VG: the difference falls to 0.05 V and never crosses
    collapsed = [0.8, 0.8, 0.05, 0.05, 0.05]
    assert snm.first_loss(TIMES, [[0.8] * 5, collapsed], 10.0)[1] == 1


def test_first_loss_none_and_bad_inputs():
    assert snm.first_loss(TIMES, [[0.8] * 5, [0.7] * 5], 10.0) is None
    with pytest.raises(ValueError):
        snm.first_loss(TIMES, [[0.8] * 4], 10.0)
    with pytest.raises(ValueError):
        snm.first_loss(TIMES, [[0.8, -0.8, -0.8, -0.8, -0.8]], 10.0)
    with pytest.raises(ValueError):
        snm.first_loss(TIMES, [[0.8] * 5], 50.0)


# ---------------------------------------------------------------- curves
def test_wrdata_rows_and_staircase(tmp_path):
    table = tmp_path / "run.txt"
    # two vectors, each with its own time column; HS steps at 100 s
    lines = []
    for time, level, vg in [(0, 0.5, 0.1), (95, 0.5, 0.2), (103, 0.4, 0.3), (150, 0.4, 0.5),
                            (195, 0.4, 0.6)]:
        lines.append(f"{time} {level} {time} {vg}")
    table.write_text("\n".join(lines) + "\n")
    rows = curves.read_wrdata(table, 2)
    assert rows[1] == [95.0, 0.5, 0.2]
    # a sample 6 s before each stair's end stays inside the stair
    ends = curves.stair_ends(rows, 100.0, 2, 6.0)
    assert ends[0][1] == pytest.approx(0.5)
    assert ends[1][1] == pytest.approx(0.4)
    assert ends[1][2] == pytest.approx(0.5 + 0.1 * 44 / 45)
    assert curves.stair_drift(rows, 100.0, 1, 2, 6.0) == pytest.approx(0.1 * 44 / 45)


def test_wrdata_refuses_garbled_tables(tmp_path):
    table = tmp_path / "run.txt"
    table.write_text("0 1 0 2\n1 1 1\n")
    with pytest.raises(ValueError):
        curves.read_wrdata(table, 2)
    table.write_text("0 1 0 2\n1 1 2 2\n")
    with pytest.raises(ValueError):
        curves.read_wrdata(table, 2)
    table.write_text("0 1 0 2\n1 x 1 2\n")
    with pytest.raises(ValueError):
        curves.read_wrdata(table, 2)
    table.write_text("0 1 0 2\n")
    with pytest.raises(ValueError):
        curves.read_wrdata(table, 2)
    with pytest.raises(ValueError):
        curves.sample([[0.0, 1.0], [1.0, 1.0]], 2.0)


# ---------------------------------------------------------------- supply current
NETLIST = """
.subckt leaf D G S B
xm D G S B sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad='0.29 * 0.42' as=0.1
.ends
.subckt pair P N VSS
xup N N P P sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.1
xleaf N P P VSS leaf
xdown N P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""


def test_flatten_names_nets_as_ngspice_does():
    subckts = supply.read_subckts([NETLIST])
    found = dict((vector, nodes) for vector, _, nodes in
                 supply.flatten(["xtop vdda out 0 pair"], subckts))
    assert found["m.xtop.xup.msky130_fd_pr__pfet_01v8"] == ["out", "out", "vdda", "vdda"]
    assert found["m.xtop.xleaf.xm.msky130_fd_pr__pfet_01v8"] == ["out", "vdda", "vdda", "0"]
    assert found["m.xtop.xdown.msky130_fd_pr__nfet_01v8"] == ["out", "vdda", "0", "0"]


def test_flatten_prefixes_an_inner_net():
    subckts = supply.read_subckts([".subckt inner A\nxm A MID 0 0 sky130_fd_pr__nfet_01v8 w=1\n.ends\n"])
    [(_, _, nodes)] = supply.flatten(["x1 top inner"], subckts)
    assert nodes == ["top", "x1.mid", "0", "0"]


def test_mos_on_lists_the_terminals_on_a_net():
    subckts = supply.read_subckts([NETLIST])
    devices = supply.flatten(["xtop vdda out 0 pair"], subckts)
    assert sorted(supply.mos_on("vdda", devices)) == [
        ("m.xtop.xdown.msky130_fd_pr__nfet_01v8", "n", "g"),
        ("m.xtop.xleaf.xm.msky130_fd_pr__pfet_01v8", "p", "gs"),
        ("m.xtop.xup.msky130_fd_pr__pfet_01v8", "p", "sb")]
    assert supply.mos_on("nowhere", devices) == []


def test_flatten_refuses_an_unknown_subcircuit():
    with pytest.raises(ValueError, match="not in the netlists"):
        supply.flatten(["xtop vdda out 0 missing"], {})


def device_values(vector, **params):
    values = {f"@{vector}[{name}]": 0.0 for name in supply.PARAMS}
    values.update({f"@{vector}[{name}]": value for name, value in params.items()})
    return values


def test_terminal_currents_of_a_pfet_both_ways_round():
    # printed by ngspice for a pfet_01v8 at -40 C, source and bulk at 1.62 V,
    # drain at 0.3 V, gate at 1.62 V; the sources read 8.2260e-15 A out of
    # the drain
    normal = device_values("m.x3", id=8.6036e-21, vds=1.32, ibd=-1.3208e-17, igidl=8.2127e-15)
    into = supply.terminal_currents(normal, "m.x3", "p")
    assert into["d"] == pytest.approx(-8.2260e-15, rel=1e-3)
    # the same device with drain and source swapped
    swapped = device_values("m.x4", id=8.6036e-21, vds=-1.32, ibs=-1.3208e-17, igisl=8.2127e-15)
    into = supply.terminal_currents(swapped, "m.x4", "p")
    assert into["s"] == pytest.approx(-8.2260e-15, rel=1e-3)
    assert into["b"] == pytest.approx(8.2260e-15, rel=1e-3)


def test_terminal_currents_of_an_nfet_reversed():
    # drain at 0 V, source at 1.62 V: the sources read 1.7960e-16 A into the
    # drain's node and 1.9602e-16 A drawn at the source
    values = device_values("m.x2", id=1.7960e-16, vds=-1.62, ibs=-1.6211e-17)
    into = supply.terminal_currents(values, "m.x2", "n")
    assert into["d"] == pytest.approx(-1.7960e-16, rel=1e-3)
    assert into["s"] == pytest.approx(1.9602e-16, rel=1e-3)


def test_static_current_refuses_a_gate_current_and_a_missing_device():
    values = device_values("m.x1", id=1e-15, vds=1.0, igd=1e-18)
    with pytest.raises(ValueError, match="gate current"):
        supply.static_current(values, [("m.x1", "n", "d")])
    with pytest.raises(ValueError, match="printed"):
        supply.static_current({}, [("m.x1", "n", "d")])


# ---------------------------------------------------------------- window mean
def test_window_mean_of_a_ramp_is_its_middle():
    rows = [[0.0, 0.0, 0.0], [10.0, 0.0, 10.0]]
    assert curves.window_mean(rows, 2, 2.0, 6.0) == pytest.approx(4.0)


def test_window_mean_weights_by_time_not_by_points():
    # dense points on the low part must not pull the mean down
    rows = [[t / 10, 0.0, 1.0] for t in range(10)] + [[1.0, 0.0, 3.0], [4.0, 0.0, 3.0]]
    assert curves.window_mean(rows, 2, 1.0, 4.0) == pytest.approx(3.0)
    assert curves.window_mean(rows, 2, 0.0, 4.0) == pytest.approx((0.9 * 1.0 + 0.1 * 2.0 + 3 * 3.0) / 4)


def test_window_mean_refuses_a_bad_window():
    rows = [[0.0, 0.0, 0.0], [10.0, 0.0, 10.0]]
    with pytest.raises(ValueError):
        curves.window_mean(rows, 2, 6.0, 2.0)
    with pytest.raises(ValueError):
        curves.window_mean(rows, 2, 5.0, 20.0)


# ---------------------------------------------------------------- butterfly runs
BITCELL = """.subckt critail_bitcell WWL RWL WBL WBLB RBL VG VDDA VSS
XM1 Q QB VG VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3
XM2 QB Q VG VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3
XM3 Q QB VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.5 w=0.42
XM4 QB Q VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.5 w=0.42
.ends
"""


def butterfly_deck(tmp_path, temp):
    import butterfly
    netlist = tmp_path / "cells.spice"
    netlist.write_text(BITCELL)
    corner = {"name": "x", "vdd": 1.62, "temp": temp, "header": tmp_path / "h.spice",
              "netlist": netlist}
    return butterfly.deck(corner, 2).splitlines()


def test_butterfly_pushes_both_states_in_one_process(tmp_path):
    lines = butterfly_deck(tmp_path, -40.0)
    control = lines[lines.index(".control") + 1:lines.index(".endc")]
    steps = [line.split()[0] for line in control if not line.startswith("stop")]
    assert steps == ["alter", "run", "wrdata", "alter", "run", "wrdata", "quit"]
    assert "alter ipush dc=0.001" in control and "alter ipush dc=0" in control
    assert control.index("alter ipush dc=0.001") < control.index("alter ipush dc=0")
    # only the supplies and the seed are voltage sources
    assert sorted(line.split()[0] for line in lines if line.startswith("v")) == \
        ["vseed", "vvdd", "vvdda"]


def test_butterfly_stops_a_push_only_after_the_settling(tmp_path):
    import butterfly
    lines = butterfly_deck(tmp_path, -40.0)
    stops = [line for line in lines if line.startswith("stop when")]
    assert len(stops) == butterfly.CELLS
    assert stops[3] == f"stop when time > {butterfly.SETTLE_S:g} when v(margin3) < 0.0324"
    tran = next(line for line in lines if line.startswith(".tran"))
    end = butterfly.SETTLE_S + butterfly.RAMP_S
    assert tran == f".tran 1n {end:g} 0 {butterfly.MAX_STEP_S * butterfly.COLD_STEP_SHARE:g} uic"


def test_butterfly_runs_faster_at_a_warm_corner(tmp_path):
    import butterfly
    import holdarray
    scale = holdarray.time_scale(25.0)
    tran = next(line for line in butterfly_deck(tmp_path, 25.0) if line.startswith(".tran"))
    _, _, end, _, step, _ = tran.split()
    assert float(end) == pytest.approx((butterfly.SETTLE_S + butterfly.RAMP_S) * scale, rel=1e-5)
    assert float(step) == pytest.approx(butterfly.MAX_STEP_S * scale, rel=1e-5)


def test_settling_time_finds_the_last_entry_into_the_band():
    rows = [[0.0, 0.0], [1.0, 0.7], [2.0, 0.4], [3.0, 0.3], [10.0, 0.3]]
    # 0.4 V lies 0.1 V off and 0.3 V on the final value, 20 mV of band
    assert curves.settling_time(rows, 1, 10.0, 0.02) == pytest.approx(2.8)
    assert curves.settling_time(rows, 1, 10.0, 1.0) == 0.0
    with pytest.raises(ValueError):
        curves.settling_time(rows, 1, 11.0, 0.02)
