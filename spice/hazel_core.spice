* HAZEL amplifier core: the drawn part of the charge amplifier

.subckt hazel_core vdd vss inp inn cgp cgn csp csn gsp gsn gtp gtn vcm ib_ota ib_gen vc vca bm bmg cmfb cmfg rst pd pdb

* charge amplifier, fed back from csn to inp and from csp to inn
XOTA vdd vss cgp cgn csp csn vcm ib_ota cmfb cmfg hazel_ota
XCF0 inp csn inn csp hazel_cf0
XMRC csn inp csp inn vc vss hazel_mrc

* hold in power-down, reset after an overload
XHOLD inp inn csp csn vcm rst pd vss hazel_hold

* DC path of the gain stage, from its output taps to its summing nodes
XMRG gtn gsp gtp gsn vc vss hazel_mrc_gain

* control voltage for both pairs
XGEN vdd vss vcm ib_gen vc vca bm bmg pd pdb hazel_mrcgen

.ends hazel_core
