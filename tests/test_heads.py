import pytest

from retrim import heads

SCHEMATIC = """.subckt rtrim vr vss
XRg0_0 g0 n1 sky130_fd_pr__res_generic_po W=4 L=52.24 m=1 r='2*(sw_rcp1/11)'
XRg1_0 g1 n2 sky130_fd_pr__res_generic_po W=4 L=52.24
+ m=1 r='2*(sw_rcp1/11)'
XRh0_0 n1 h0 vss sky130_fd_pr__res_high_po_5p73 L=10
.ends
"""
EXTRACTED = """.subckt rtrim vr vss
X0 vss vss sky130_fd_pr__res_generic_po w=4 l=52.24
X1 a vr sky130_fd_pr__res_generic_po w=4 l=52.24
X2 b a sky130_fd_pr__res_generic_po w=4 l=52.24
X3 b vss vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=10
C0 a vss 1.2f
.ends
"""


def test_every_extracted_piece_gets_the_heads():
    out = heads.heads(SCHEMATIC, EXTRACTED)
    assert out.count("r='2*(sw_rcp1/11)'") == 3
    assert "X3 b vss vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=10\n" in out
    assert "C0 a vss 1.2f" in out


def test_fewer_pieces_than_the_schematic_fail():
    with pytest.raises(heads.HeadsError):
        heads.heads(SCHEMATIC, EXTRACTED.replace("X2 b a sky130_fd_pr__res_generic_po w=4 l=52.24\n", "")
                    .replace("X0 vss vss sky130_fd_pr__res_generic_po w=4 l=52.24\n", ""))


def test_a_piece_of_another_size_fails():
    with pytest.raises(heads.HeadsError):
        heads.heads(SCHEMATIC, EXTRACTED.replace("X1 a vr sky130_fd_pr__res_generic_po w=4 l=52.24",
                                                 "X1 a vr sky130_fd_pr__res_generic_po w=4 l=104.48"))


def test_missing_or_unequal_heads_in_the_schematic_fail():
    with pytest.raises(heads.HeadsError):
        heads.heads(SCHEMATIC.replace(" r='2*(sw_rcp1/11)'\n", "\n", 1), EXTRACTED)
    with pytest.raises(heads.HeadsError):
        heads.heads(SCHEMATIC.replace("r='2*(sw_rcp1/11)'\n.", "r='4*(sw_rcp1/11)'\n.").replace(
            "+ m=1 r='2*(sw_rcp1/11)'", "+ m=1 r='4*(sw_rcp1/11)'"), EXTRACTED)
    with pytest.raises(heads.HeadsError):
        heads.heads("* nothing\n", EXTRACTED)


def test_missing_files_fail(tmp_path):
    assert heads.main([str(tmp_path / "s"), str(tmp_path / "e"), str(tmp_path / "o")]) == 1
    assert heads.main([]) == 2
