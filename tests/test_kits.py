# Kit discovery tests

import dataclasses
import shutil
from pathlib import Path

import pytest

from opvar.kits import KitError, Sections, find_sections, load_kit, read_header

NOKIT = Path(__file__).parent / "cases" / "nokit"


@pytest.fixture(scope="module")
def sky130():
    print("loading sky130")
    return load_kit("sky130")


@pytest.fixture(scope="module")
def ihp():
    print("loading ihp")
    return load_kit("ihp")


@pytest.fixture
def nokit():
    return load_kit(NOKIT / "nokit.toml")


def copy_case(tmp_path, edits=None):
    """Copy the nokit case, replacing text in its files ({file name: (old, new)})."""
    folder = tmp_path / "nokit"
    shutil.copytree(NOKIT, folder)
    for name, (old, new) in (edits or {}).items():
        path = folder / name
        text = path.read_text()
        assert old in text, f"{old!r} not in {path}"
        path.write_text(text.replace(old, new))
    return folder


def write_models(tmp_path, text):
    path = tmp_path / "models.lib"
    path.write_text(text)
    return path


# Model sections

def test_sections_of_the_kits(sky130, ihp, nokit):
    assert (sky130.sections.typical, sky130.sections.mismatch, sky130.sections.global_) == ("tt", "tt_mm", "mc")
    assert (ihp.sections.typical, ihp.sections.mismatch, ihp.sections.global_) == (
        "mos_tt", "mos_tt_mismatch", "mos_tt_stat")
    assert (nokit.sections.typical, nokit.sections.mismatch, nokit.sections.global_) == ("tt", None, None)
    assert sky130.synthetic == {} and ihp.synthetic == {}


def test_synthetic_fallback_is_reported_once(tmp_path, capsys):
    config = copy_case(tmp_path) / "nokit.toml"
    first = load_kit(config)
    second = load_kit(config)
    out = capsys.readouterr().out
    sigmas = {"vth_sigma_mv": 4.0, "length_sigma_pct": 2.0}
    assert first.synthetic == {"mismatch": sigmas, "global": sigmas} == second.synthetic
    assert first.sections.mismatch is None
    message = (f"nokit: no mismatch section in {config.parent / 'nokit_models.lib'}; "
               "using synthetic Vth and L sigma from the configuration")
    assert out.count(message) == 1
    assert out.count("no global statistical section") == 1


def test_synthetic_needs_its_table(tmp_path):
    folder = copy_case(tmp_path, {"nokit.toml": ("[synthetic]\nvth_sigma_mv = 4.0\n", "[synthetic]\n")})
    with pytest.raises(KitError, match="vth_sigma_mv"):
        load_kit(folder / "nokit.toml")


def test_missing_typical_section_fails(tmp_path):
    folder = copy_case(tmp_path, {"nokit_models.lib": (".lib tt", ".lib ff")})
    with pytest.raises(KitError, match="no typical section for corner tt"):
        load_kit(folder / "nokit.toml")


def test_sections_are_classified_by_content(tmp_path):
    # A section named like a mismatch one but without mismatch content is a corner of its own
    models = write_models(tmp_path, (
        ".lib tt\n.include a.spice\n.endl tt\n"
        ".lib tt_mm\n.param MC_MM_SWITCH=0\n.include a.spice\n.endl tt_mm\n"
        ".lib mos_tt_stat\n* .param MC_MM_SWITCH=1\n.include b_stat.lib\n.endl\n"))
    assert find_sections(models, "tt") == Sections("tt", None, "mos_tt_stat")


def test_mismatch_wins_over_statistical(tmp_path):
    models = write_models(tmp_path, (
        ".LIB mos_tt\n.ENDL mos_tt\n"
        ".LIB mos_tt_mismatch\n.include m_stat.lib\n.include \"m_mismatch.lib\"\n.ENDL mos_tt_mismatch\n"))
    sections = find_sections(models, "tt")
    assert (sections.mismatch, sections.global_) == ("mos_tt_mismatch", None)


@pytest.mark.parametrize("order", [0, 1])
def test_global_section_of_the_corner_wins_in_both_orders(tmp_path, order):
    parts = [".lib mc\n.param MC_PR_SWITCH=1\n.endl mc\n",
             ".lib mos_tt_stat\n.include s_stat.lib\n.endl mos_tt_stat\n"]
    if order:
        parts.reverse()
    models = write_models(tmp_path, ".lib mos_tt\n.endl mos_tt\n" + "".join(parts))
    assert find_sections(models, "tt").global_ == "mos_tt_stat"


def test_single_global_section_without_corner_is_taken(tmp_path):
    models = write_models(tmp_path, ".lib tt\n.endl tt\n.lib mc\n.param MC_PR_SWITCH = 1\n.endl mc\n")
    assert find_sections(models, "tt").global_ == "mc"


@pytest.mark.parametrize("text, kind", [
    (".lib tt\n.endl tt\n.lib mos_tt\n.endl mos_tt\n", "typical"),
    (".lib tt\n.endl tt\n.lib tt_mm\n.param MC_MM_SWITCH=1\n.endl\n.lib tt_mismatch\n.inc tt_mismatch.lib\n.endl\n",
     "mismatch"),
    (".lib tt\n.endl tt\n.lib mc\n.param MC_PR_SWITCH=1\n.endl\n.lib mc2\n.include p_stat.lib\n.endl\n",
     "global statistical"),
])
def test_ambiguous_sections_fail(tmp_path, text, kind):
    with pytest.raises(KitError, match=f"{kind} section for corner tt is ambiguous"):
        find_sections(write_models(tmp_path, text), "tt")


def test_typical_section_allows_only_a_device_prefix(tmp_path):
    models = write_models(tmp_path, ".lib hbt_mos_tt\n.endl\n.lib tt_fast\n.endl\n")
    with pytest.raises(KitError, match="no typical section"):
        find_sections(models, "tt")


def test_unterminated_section_fails(tmp_path):
    with pytest.raises(KitError, match="tt has no .endl"):
        find_sections(write_models(tmp_path, ".lib tt\n.param a=1\n"), "tt")


# Configuration and paths

def test_unknown_kit_name_fails():
    with pytest.raises(KitError, match="unknown kit 'nokit'; known kits: .*sky130"):
        load_kit("nokit")


def test_missing_config_path_fails(tmp_path):
    with pytest.raises(KitError, match="does not exist"):
        load_kit(tmp_path / "nokit.toml")


def test_missing_kit_file_is_named(tmp_path):
    folder = copy_case(tmp_path, {"nokit.toml": ('lef = "nokit_cells.lef"', 'lef = "nokit_gone.lef"')})
    with pytest.raises(KitError, match="nokit_gone.lef does not exist"):
        load_kit(folder / "nokit.toml")


def test_pdk_root_is_expanded(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=f"{tmp_path}/sky130A/.*sky130.lib.spice does not exist"):
        load_kit("sky130")


def test_missing_key_is_named(tmp_path):
    folder = copy_case(tmp_path, {"nokit.toml": ('corner = "tt"\n', "")})
    with pytest.raises(KitError, match="key corner is missing"):
        load_kit(folder / "nokit.toml")


def test_stage_cell_needs_a_cells_entry(tmp_path):
    folder = copy_case(tmp_path, {"nokit.toml": ('cells = ["inv_1"]', 'cells = ["inv_1", "buf_1"]')})
    with pytest.raises(KitError, match="buf_1 has no entry in \\[cells\\]"):
        load_kit(folder / "nokit.toml")


@pytest.mark.parametrize("vdd, fails", [("1.0000005", False), ("1.000002", True), ("0.999998", True)])
def test_supply_must_match_nominal_voltage(tmp_path, vdd, fails):
    folder = copy_case(tmp_path, {"nokit.toml": ("vdd = 1.0", f"vdd = {vdd}")})
    if fails:
        with pytest.raises(KitError, match="nom_voltage"):
            load_kit(folder / "nokit.toml")
    else:
        assert load_kit(folder / "nokit.toml").vdd == float(vdd)


# Liberty header and grids

def test_headers(sky130, ihp, nokit):
    for kit in (sky130, ihp):
        header = kit.header
        assert (header.time_unit, header.capacitive_load_unit) == ("1ns", (1.0, "pf"))
        assert (header.time_scale, header.cap_scale) == (1e-9, 1e-12)
        assert header.nom_voltage == kit.vdd and header.nom_temperature == 25.0
        assert (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_fall) == (20.0, 80.0)
    assert (nokit.header.time_scale, nokit.header.cap_scale) == (1e-12, 1e-15)
    assert nokit.header.slew_derate_from_library == 0.8
    assert (nokit.header.slew_lower_threshold_pct_fall, nokit.header.slew_upper_threshold_pct_rise) == (10.0, 90.0)


def test_missing_threshold_fails(tmp_path):
    folder = copy_case(tmp_path, {"nokit_cells.lib": ("  slew_upper_threshold_pct_rise : 90;\n", "")})
    with pytest.raises(KitError, match="slew_upper_threshold_pct_rise is missing"):
        read_header(folder / "nokit_cells.lib")


def test_garbled_threshold_fails(tmp_path):
    folder = copy_case(tmp_path, {"nokit_cells.lib": (
        "input_threshold_pct_fall : 50;", "input_threshold_pct_fall : fifty;")})
    with pytest.raises(KitError, match="input_threshold_pct_fall is not a number"):
        read_header(folder / "nokit_cells.lib")


def test_unparsable_header_fails(tmp_path):
    folder = copy_case(tmp_path, {"nokit_cells.lib": (
        "lu_table_template (delay_3x2) {", "lu_table_template (delay_3x2) {{")})
    with pytest.raises(KitError, match="library header: cannot parse"):
        read_header(folder / "nokit_cells.lib")


def test_unknown_time_unit_fails(tmp_path):
    folder = copy_case(tmp_path, {"nokit_cells.lib": ('time_unit : "1ps"', 'time_unit : "1xs"')})
    with pytest.raises(KitError, match="unknown time_unit 1xs"):
        read_header(folder / "nokit_cells.lib")


def test_sky130_inv_2_grid(sky130):
    slews, loads = sky130.grid("sky130_fd_sc_hd__inv_2")
    assert len(slews) == 7 and len(loads) == 7
    assert slews[0] == pytest.approx(10e-12, rel=1e-9) and slews[-1] == pytest.approx(1.5e-9, rel=1e-9)
    assert slews == sorted(slews) and loads == sorted(loads)
    assert 1e-16 < loads[0] < loads[-1] < 1e-11


def test_ihp_inv_2_grid(ihp):
    slews, loads = ihp.grid("sg13g2_inv_2")
    assert len(slews) == 7 and len(loads) == 7
    assert slews == sorted(slews) and loads == sorted(loads)
    assert 1e-12 < slews[0] < slews[-1] < 1e-8
    assert 1e-16 < loads[0] < loads[-1] < 1e-11


def test_nokit_grid_units(nokit):
    assert nokit.grid("nokit_inv_1") == ([1e-11, 1e-10, 1e-9], [2e-15, 2e-14])


def test_grid_needs_a_cell_rise_table(tmp_path):
    folder = copy_case(tmp_path, {"nokit_cells.lib": ("cell_rise (delay_3x2)", "cell_fall (delay_3x2)")})
    with pytest.raises(KitError, match="no cell_rise table for nokit_inv_1"):
        load_kit(folder / "nokit.toml").grid("nokit_inv_1")


def test_grid_needs_both_indices(tmp_path):
    folder = copy_case(tmp_path, {"nokit_cells.lib": ('index_2 ("2, 20");', "")})
    with pytest.raises(KitError, match="index_2 is missing"):
        load_kit(folder / "nokit.toml").grid("nokit_inv_1")


def test_grid_rejects_swapped_axes(tmp_path):
    folder = copy_case(tmp_path, {"nokit_cells.lib": (
        "variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
        "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;")})
    with pytest.raises(KitError, match="template delay_3x2 has axes"):
        load_kit(folder / "nokit.toml").grid("nokit_inv_1")


# Cells

def test_missing_cell_fails_everywhere(nokit):
    with pytest.raises(KitError, match="no .subckt nokit_nand2_1"):
        nokit.pins("nokit_nand2_1")
    with pytest.raises(KitError, match="no cell nokit_nand2_1"):
        nokit.grid("nokit_nand2_1")
    with pytest.raises(KitError, match="no MACRO nokit_nand2_1"):
        nokit.area("nokit_nand2_1")
    with pytest.raises(KitError, match="no output for nand2_1"):
        nokit.output("nokit_nand2_1")


def test_pins_and_inputs(sky130, ihp, nokit):
    assert sky130.pins("sky130_fd_sc_hd__mux2i_1") == ["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert sky130.inputs("sky130_fd_sc_hd__mux2i_1") == ["A0", "A1", "S"]
    assert ihp.pins("sg13g2_inv_2") == ["Y", "A", "VDD", "VSS"]
    assert ihp.inputs("sg13g2_mux2_1") == ["A0", "A1", "S"]
    assert ihp.output("sg13g2_xor2_1") == "X" and ihp.function("sg13g2_xor2_1") == "(A^B)"
    assert nokit.pins("nokit_inv_1") == ["A", "VDD", "VSS", "Y"]
    assert nokit.inputs("nokit_inv_1") == ["A"]


def test_output_must_be_a_port(tmp_path):
    folder = copy_case(tmp_path, {"nokit.toml": ('output = "Y"', 'output = "Z"')})
    with pytest.raises(KitError, match="output Z of nokit_inv_1 is not a port"):
        load_kit(folder / "nokit.toml").inputs("nokit_inv_1")


def test_area(sky130, nokit):
    assert nokit.area("nokit_inv_1") == pytest.approx(3.0)
    assert sky130.area("sky130_fd_sc_hd__inv_2") == pytest.approx(1.38 * 2.72)


def test_stages(sky130, ihp):
    mux = ihp.stage("mux")
    assert mux.cells == ("sg13g2_mux2_1", "sg13g2_inv_2") and mux.input == "A0" and mux.tied == {"S": 0, "A1": 0}
    assert sky130.stage("buf").cells == ("sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__inv_2")
    assert sky130.enable == "sky130_fd_sc_hd__nand2_1" and sky130.cell_name("inv_2") == "sky130_fd_sc_hd__inv_2"
    with pytest.raises(KitError, match="no stage 'nand3'; known stages: inv, nand, nor, xor, mux, buf"):
        sky130.stage("nand3")


# Decks

def test_spiceinit(sky130, ihp):
    base = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    assert sky130.spiceinit_text().splitlines() == base + ["set ngbehavior=hsa"]
    lines = ihp.spiceinit_text().splitlines()
    assert lines[:4] == base and len(lines) == 8
    assert all(line.startswith("osdi /") and line.endswith(".osdi") for line in lines[4:])


def test_model_lines(sky130, ihp, nokit):
    models = ihp.models
    assert ihp.model_lines("nominal") == [f".lib {models} mos_tt"]
    assert ihp.model_lines("mismatch") == [f".lib {models} mos_tt_mismatch"]
    assert ihp.model_lines("global") == [f".lib {models} mos_tt_stat"]
    full = dataclasses.replace(sky130, model_subset=False)
    assert full.model_lines("nominal") == [f".lib {sky130.models} tt"]
    assert full.model_lines("mismatch") == [f".lib {sky130.models} tt_mm"]
    assert full.model_lines("global") == [f".lib {sky130.models} mc"]
    assert nokit.model_lines("nominal") == [f".lib {NOKIT.resolve() / 'nokit_models.lib'} tt"]
    with pytest.raises(KitError, match="has no mismatch section"):
        nokit.model_lines("mismatch")
    with pytest.raises(KitError, match="unknown model mode 'corner'"):
        ihp.model_lines("corner")


@pytest.mark.parametrize("line", ["nldm_ps = 0", "nldm_ps = -1", 'nldm_ps = "fast"', "mc_ps = true", "print_ps = 1"])
def test_bad_steps_fail(tmp_path, line):
    folder = copy_case(tmp_path)
    config = folder / "nokit.toml"
    config.write_text(config.read_text() + f"\n[steps]\n{line}\n")
    with pytest.raises(KitError, match=r"\[steps\]"):
        load_kit(config)


def test_steps_are_read(tmp_path):
    folder = copy_case(tmp_path)
    config = folder / "nokit.toml"
    config.write_text(config.read_text() + "\n[steps]\nmc_ps = 5\nnldm_ps = 0.5\n")
    assert load_kit(config).steps == {"mc_ps": 5.0, "nldm_ps": 0.5}


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        load_kit("ihp")


# Integration method

def test_kit_options_carry_the_recorded_method(sky130, ihp):
    for kit in (sky130, ihp):
        print(f"{kit.name}: {kit.options}")
        assert kit.method in ("gear", "trap")
        assert kit.options.split().count(f"method={kit.method}") == 1
        assert kit.options.count("method=") == 1


def test_method_in_steps_is_appended(tmp_path):
    folder = copy_case(tmp_path, {"nokit.toml": ('options = "method=gear"', 'options = "reltol=1e-3"')})
    config = folder / "nokit.toml"
    config.write_text(config.read_text() + '\n[steps]\nmethod = "trap"\nmc_ps = 5\n')
    kit = load_kit(config)
    assert (kit.options, kit.method, kit.steps) == ("reltol=1e-3 method=trap", "trap", {"mc_ps": 5.0})


def test_method_in_options_is_kept(nokit):
    assert (nokit.options, nokit.method) == ("method=gear", "gear")


@pytest.mark.parametrize("options, steps, message", [
    ('options = "method=gear"', 'method = "trap"', "both"),
    ('options = "reltol=1e-3"', "", "no integration method"),
    ('options = "reltol=1e-3"', 'method = "euler"', "method must be one of"),
    ('options = "reltol=1e-3"', 'method = "Trap"', "method must be one of"),
    ('options = "reltol=1e-3"', "method = 1", "method must be one of"),
    ('options = "method=euler"', "", "no integration method"),
    ('options = "method=gear method=trap"', "", "no integration method"),
])
def test_bad_method_fails(tmp_path, options, steps, message):
    folder = copy_case(tmp_path, {"nokit.toml": ('options = "method=gear"', options)})
    config = folder / "nokit.toml"
    config.write_text(config.read_text() + f"\n[steps]\n{steps}\n")
    with pytest.raises(KitError, match=message):
        load_kit(config)


@pytest.mark.parametrize("table, message", [
    ("ring_reltol = { inv = 1e-4 }\n", None),
    ("ring_reltol = { nand = 1e-4 }\n", "ring_reltol names nand, which are not stages"),
    ("ring_reltol = { inv = 0 }\n", "must lie between 0 and 1"),
    ("ring_reltol = { inv = 1.5 }\n", "must lie between 0 and 1"),
    ("ring_reltol = { inv = true }\n", "must lie between 0 and 1"),
    ("ring_reltol = { inv = \"1e-4\" }\n", "must lie between 0 and 1"),
    ("ring_reltol = 1e-4\n", "must be a table of stage names"),
])
def test_ring_error_control_per_stage(tmp_path, table, message):
    folder = copy_case(tmp_path, {})
    path = folder / "nokit.toml"
    path.write_text(path.read_text() + "\n[steps]\n" + table)
    if message is None:
        assert load_kit(path).ring_reltol == {"inv": 1e-4}
    else:
        with pytest.raises(KitError, match=message):
            load_kit(path)
