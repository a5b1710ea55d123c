from types import SimpleNamespace

from clorail import spice


def test_source_names_the_extracted_oscillator():
    extracted = SimpleNamespace(cells="* clorail_osc, extracted by the project\n.subckt clorail_osc a b\n.ends\n")
    plain = SimpleNamespace(cells=".subckt clorail_osc a b\nXM1 a b a a sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    assert "extracted" in spice.Setting.source(extracted)
    assert spice.Setting.source(plain) == "schematic netlists"
