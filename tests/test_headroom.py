import pytest

from hazel import headroom

NETLIST = """
.subckt hazel_bias vdd vss ibias
XNREF xref ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8
XNREFC ibias ibias xref vss sky130_fd_pr__nfet_01v8 W=4 L=2
.ends hazel_bias
.subckt hazel_core vdd vss
X1 vdd ib xota_tail vdd sky130_fd_pr__pfet_01v8 l=4 w=6
X2 vss xota_nbias xota_nstack vss sky130_fd_pr__nfet_01v8 l=8 w=0.42
.ends hazel_core
.subckt hazel vdd vss ibias
XBIAS vdd vss ibias hazel_bias
XCORE vdd vss hazel_core
.ends hazel
XDUT vdd 0 ibias hazel
Xpad inp 0 sky130_fd_pr__nfet_01v8 W=1 L=1
"""

# ngspice cuts names to 21 characters
LISTING = """
 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xdut.xbias.xnref.ms m.xdut.xbias.xnrefc.m m.xdut.xcore.x1.msky1
      model xdut.xbias.xnref:nsho xdut.xbias.xnrefc:nsh xdut.xcore.x1:pshort
        vds                 0.100                 0.700                 0.180
      vdsat                 0.240                 0.066                 0.120
         id               1.1e-06               1.1e-06               1.9e-05

 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xdut.xcore.x2.msky1 m.xpad.msky130_fd_pr_
      model xdut.xcore.x2:nshort  xpad:nshort
        vds                 0.060                 0.001
      vdsat                 0.500                 0.040
         id               4.6e-07               1e-06
"""


def test_least_margin_skips_the_devices_in_triode_by_design():
    rows = headroom.margins(LISTING, NETLIST)
    assert rows[0][0] == pytest.approx(0.060)
    assert rows[0][1] == "m.xdut.xcore.x1.msky1"
    assert [row[1] for row in rows] == ["m.xdut.xcore.x1.msky1", "m.xdut.xbias.xnrefc.m"]


@pytest.mark.parametrize("first, second", [(0.180, 0.700), (0.700, 0.180)])
def test_least_margin_is_the_least_in_both_orders(first, second):
    listing = LISTING.replace("0.100                 0.700                 0.180",
                              f"0.100                 {first:.3f}                 {second:.3f}")
    rows = headroom.margins(listing, NETLIST)
    assert rows[0][0] == pytest.approx(min(first - 0.066, second - 0.120))


def test_sign_of_a_pmos_vds_does_not_matter():
    rows = headroom.margins(LISTING.replace("0.180", "-0.180"), NETLIST)
    assert rows[0][0] == pytest.approx(0.060)


def test_device_missing_from_the_netlist_fails():
    with pytest.raises(headroom.HeadroomError):
        headroom.margins(LISTING, NETLIST.replace("X1 vdd ib", "X9 vdd ib"))


@pytest.mark.parametrize("listing", ["", "device m.xdut.x1\n vds 0.1 0.2\n vdsat 0.1\n id 1e-6\n",
                                     LISTING.replace("0.120", "nan?"), LISTING.replace("0.120", "nan")])
def test_garbled_listing_fails(listing):
    with pytest.raises(headroom.HeadroomError):
        headroom.margins(listing, NETLIST)


def test_model_row_tells_apart_names_cut_alike():
    netlist = NETLIST.replace("X2 vss xota_nbias xota_nstack vss sky130_fd_pr__nfet_01v8 l=8 w=0.42",
                              "X2 vss xota_nbias xota_nstack vss sky130_fd_pr__nfet_01v8 l=8 w=0.42\n"
                              "X2B xota_nbias xota_nbias xota_nstack vss sky130_fd_pr__nfet_01v8 l=16 w=0.42")
    listing = LISTING.replace("     device m.xdut.xcore.x2.msky1 m.xpad.msky130_fd_pr_\n"
                              "      model xdut.xcore.x2:nshort  xpad:nshort\n"
                              "        vds                 0.060                 0.001\n"
                              "      vdsat                 0.500                 0.040\n"
                              "         id               4.6e-07               1e-06",
                              "     device m.xdut.xcore.x2.msky1 m.xdut.xcore.x2b.msky\n"
                              "      model xdut.xcore.x2:nshort  xdut.xcore.x2b:nshor\n"
                              "        vds                 0.060                 0.700\n"
                              "      vdsat                 0.500                 0.450\n"
                              "         id               4.6e-07               5e-07")
    rows = headroom.margins(listing, netlist)
    assert [row[1] for row in rows] == ["m.xdut.xcore.x1.msky1", "m.xdut.xcore.x2b.msky", "m.xdut.xbias.xnrefc.m"]


def test_switches_of_the_trim_array_are_not_held():
    netlist = NETLIST.replace(".subckt hazel vdd vss ibias",
                              ".subckt hazel_trimcap vdd vss t0\nXI0N t0b t0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15\n"
                              ".ends hazel_trimcap\n.subckt hazel vdd vss ibias").replace(
                              "XCORE vdd vss hazel_core", "XCORE vdd vss hazel_core\nXTRIM vdd vss t0 hazel_trimcap")
    listing = LISTING + """
 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xdut.xtrim.xi0n.msk
      model xdut.xtrim.xi0n:nsho
        vds                 0.000
      vdsat                 0.459
         id               1.8e-08
"""
    assert headroom.margins(listing, netlist)[0][0] == pytest.approx(0.060)


def test_power_down_switches_and_the_detector_comparators_are_not_held():
    netlist = NETLIST.replace("XNREFC ibias ibias xref vss sky130_fd_pr__nfet_01v8 W=4 L=2",
                              "XNREFC ibias ibias xref vss sky130_fd_pr__nfet_01v8 W=4 L=2\n"
                              "XSPASS ibias pdb ibn vss sky130_fd_pr__nfet_01v8 W=2 L=0.15").replace(
                              ".subckt hazel vdd vss ibias",
                              ".subckt hazel_guard vdd vss da\nxca ta da vss vss sky130_fd_pr__nfet_01v8 w=1 l=8\n"
                              "xma da da vss vss sky130_fd_pr__nfet_01v8 w=1 l=8\n"
                              ".ends hazel_guard\n.subckt hazel vdd vss ibias").replace(
                              "XCORE vdd vss hazel_core", "XCORE vdd vss hazel_core\nXGUARD vdd vss da hazel_guard")
    listing = LISTING + """
 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xdut.xbias.xspass.m m.xdut.xguard.xca.msk m.xdut.xguard.xma.msk
      model xdut.xbias.xspass:n xdut.xguard.xca:nsho xdut.xguard.xma:nsho
        vds                 0.001                 0.069                 0.300
      vdsat                 0.205                 0.199                 0.250
         id               1.0e-06               2.8e-07               5.0e-07
"""
    rows = headroom.margins(listing, netlist)
    names = [row[1] for row in rows]
    assert "m.xdut.xbias.xspass.m" not in names and "m.xdut.xguard.xca.msk" not in names
    assert "m.xdut.xguard.xma.msk" in names
    assert rows[0][0] == pytest.approx(0.050)
