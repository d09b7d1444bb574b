"""Transistor model lines of the table runs"""

import pytest

from wingspan import kits, spice
from wingspan.gmid import TableError, check, sweep

SECTION = """* made-up library
.lib tt
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_tt.spice
.include continuous/models_fet.spice
.include continuous/models_diodes.spice
.endl tt
"""


@pytest.fixture
def library(tmp_path, monkeypatch):
    """A made-up SKY130 library under its own PDK_ROOT, whose diode file the test writes."""
    folder = tmp_path / "sky130A/libs.tech/combined"
    (folder / "continuous").mkdir(parents=True)
    (folder / "sky130.lib.spice").write_text(SECTION)
    (folder / "continuous/parameters_fet_tt.spice").write_text(".param\n+ sw_vth0 = 0.01\n")
    (folder / "continuous/models_fet.spice").write_text(".subckt sky130_fd_pr__nfet_01v8 d g s b\n.param l = 1 w = 1\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return folder / "continuous/models_diodes.spice"


def test_transistor_lines_leave_out_the_other_files(library):
    # Let the diode file define names of its own and a subcircuit parameter that a transistor shares
    library.write_text(".param diode_area = 1\n.subckt sky130_fd_pr__diode a c\n.param l = 2\n.ends\n")
    lines = sweep.model_lines(kits.SKY130, "tt")
    print("\n".join(lines))
    assert lines[0] == ".param MC_MM_SWITCH=0"
    assert [line.rsplit("/", 1)[-1] for line in lines[1:]] == ["parameters_fet_tt.spice", "models_fet.spice"]


@pytest.mark.parametrize("diodes, message", [
    (".param\n+ diode_area = 1 sw_vth0 = 0.02\n", "param sw_vth0"),
    (".subckt sky130_fd_pr__nfet_01v8 d g s b\n.ends\n", "subckt sky130_fd_pr__nfet_01v8"),
    (".option gmin = 1e-15\n", "option gmin"),
])
def test_a_left_out_file_that_could_change_a_transistor_is_refused(library, diodes, message):
    library.write_text(diodes)
    with pytest.raises(TableError, match=message) as error:
        sweep.model_lines(kits.SKY130, "tt")
    print(error.value)


def test_a_section_line_the_reader_cannot_place_is_refused(library):
    library.write_text("")
    section = library.parent.parent / "sky130.lib.spice"
    section.write_text(SECTION.replace(".endl tt", ".lib other.lib tt\n.endl tt"))
    with pytest.raises(TableError, match="cannot place the line"):
        sweep.model_lines(kits.SKY130, "tt")


def test_other_kits_keep_their_library_lines():
    assert sweep.model_lines(kits.SG13G2, "ss_hot") == kits.SG13G2.model_lines("ss_hot")


def test_transistor_lines_give_the_whole_library_numbers_to_the_last_bit(tmp_path):
    kit = kits.SKY130
    corner = "ff_cold"
    cases = [{"device_key": key, "w_um": 5.0, "l_um": length, "vgs": 0.7, "vds": 0.9, "vsb": 0.2}
             for key, length in (("nfet", 0.15), ("pfet", 0.5), ("nfet_lvt", 1.0), ("pfet_lvt", 2.0))]
    # Write the operating point in binary, so that the comparison sees every bit
    transistors = check.deck(kit, corner, cases).replace("echo check done", "write op.raw\necho check done")
    whole = transistors.replace("\n".join(sweep.model_lines(kit, corner)), "\n".join(kit.model_lines(corner)))
    assert whole != transistors
    found = {}
    for name, deck in (("transistors", transistors), ("whole", whole)):
        done = spice.run(kit, tmp_path / name, "check", deck)
        print(f"{name}: ngspice exited with {done.returncode} after {done.seconds:.2f} s")
        assert done.returncode == 0 and "check done" in done.stdout, spice.tail(done.log)
        found[name] = sweep.read_raw(tmp_path / name / "op.raw", 1)
    assert sorted(found["transistors"]) == sorted(found["whole"])
    for vector, values in found["whole"].items():
        assert values.tobytes() == found["transistors"][vector].tobytes(), vector
    print(f"{len(found['whole'])} vectors agree, id of {kit.device('nfet').name} {found['whole']['p0_id'][0]:.9g} A")
