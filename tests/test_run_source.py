from types import SimpleNamespace

from clorail import spice


def test_source_names_the_extracted_oscillator():
    extracted = SimpleNamespace(cells="* clorail_osc, extracted by the project\n.subckt clorail_osc a b\n.ends\n")
    plain = SimpleNamespace(cells=".subckt clorail_osc a b\nXM1 a b a a sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    assert "extracted" in spice.Setting.source(extracted)
    assert spice.Setting.source(plain) == "schematic netlists"


def test_inner_nets_are_flat_in_an_extracted_block_only():
    cells = ("* clorail_div, extracted by Magic\n.subckt clorail_div a b\n.ends\n"
             ".subckt clorail_pfd a b\nxflopup a b c sg13g2_dfrbp_1\n.ends\n")
    setting = SimpleNamespace(cells=cells)
    assert spice.Setting.inner(setting, "clorail_div", "xdiv", "xout.clkneg") == "xdiv.xout_clkneg"
    assert spice.Setting.inner(setting, "clorail_pfd", "xpfd", "xflopup.net5") == "xpfd.xflopup.net5"
    assert spice.Setting.inner(setting, "clorail_div", "xdiv", "q0") == "xdiv.q0"
