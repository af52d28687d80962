* hazel_gain: AC-coupled gain stage, G = 52

.subckt hazel_gain vdd vss ip in sp sn gp gn op on tp tn vcm ib cmo cmi rst pd

* reset switches
* They short the MRC from each divider tap to its summing node, so that C1 and
* C2 recharge in about 4 us through the divider while the gain stage
* keeps its feedback factor at high frequency and stays stable. A switch across
* C2 would make it a unity-gain follower. Small drains sit on the summing nodes.
XRSp sp rst tn vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRSn sn rst tp vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output drivers off in power-down
* x1 and x2 float with the first stage unbiased, and a driver left to turn on
* would pull its output against the switch that holds it at vcm. They are
* long to keep their off current on x1 and x2 small at ff_hot.
XPDp x1 pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDn x2 pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input capacitors
* 104 unit cells a side, drawn apart so that C1/C2 is a count of equal cells
XC1p000 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p001 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p002 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p003 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p004 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p005 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p006 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p007 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p008 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p009 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p010 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p011 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p012 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p013 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p014 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p015 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p016 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p017 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p018 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p019 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p020 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p021 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p022 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p023 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p024 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p025 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p026 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p027 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p028 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p029 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p030 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p031 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p032 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p033 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p034 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p035 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p036 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p037 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p038 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p039 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p040 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p041 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p042 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p043 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p044 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p045 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p046 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p047 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p048 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p049 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p050 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p051 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p052 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p053 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p054 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p055 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p056 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p057 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p058 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p059 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p060 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p061 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p062 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p063 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p064 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p065 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p066 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p067 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p068 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p069 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p070 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p071 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p072 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p073 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p074 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p075 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p076 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p077 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p078 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p079 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p080 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p081 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p082 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p083 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p084 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p085 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p086 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p087 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p088 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p089 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p090 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p091 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p092 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p093 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p094 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p095 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p096 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p097 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p098 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p099 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p100 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p101 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p102 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1p103 sp ip sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n000 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n001 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n002 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n003 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n004 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n005 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n006 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n007 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n008 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n009 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n010 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n011 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n012 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n013 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n014 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n015 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n016 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n017 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n018 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n019 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n020 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n021 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n022 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n023 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n024 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n025 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n026 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n027 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n028 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n029 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n030 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n031 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n032 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n033 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n034 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n035 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n036 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n037 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n038 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n039 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n040 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n041 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n042 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n043 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n044 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n045 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n046 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n047 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n048 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n049 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n050 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n051 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n052 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n053 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n054 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n055 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n056 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n057 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n058 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n059 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n060 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n061 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n062 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n063 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n064 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n065 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n066 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n067 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n068 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n069 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n070 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n071 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n072 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n073 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n074 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n075 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n076 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n077 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n078 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n079 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n080 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n081 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n082 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n083 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n084 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n085 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n086 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n087 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n088 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n089 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n090 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n091 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n092 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n093 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n094 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n095 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n096 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n097 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n098 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n099 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n100 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n101 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n102 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC1n103 sn in sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92

* feedback capacitors
* Two unit cells, so G tracks over cap corners. Twice the one cell of the
* divider's ratio of 8 keeps the high-pass corner with a ratio of 4 and the
* same MRC, whose leakage drop then reaches the outputs four times, not eight.
XC2p0 sp on sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC2p1 sp on sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC2n0 sn op sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC2n1 sn op sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92

* bias reference
* A device of m units carries mult = m, so its mismatch is drawn as m units' would be.
* Each mirror is built from one unit with m (PMOS 12/4 for every source, NMOS 16/8 for the
* fixed loads, 1/6 for the steered loads and the CMFB diodes), because narrow lvt devices
* carry more current per width and a W ratio would skew the mirrors.
* The PMOS unit is wide for a low vdsat, because the tails sit at vcm plus a
* source-gate voltage and need 50 mV of margin at ss_cold with 1.1 uA.
* 1 uA diode, long for mirror matching
XMref ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* input stage
* 6 uA tail; the third unit pair buys back the loop gain at 10 kHz that the
* larger pair's gate capacitance costs, and divides the steered loads' share
* of the offset by 1.5
XMtail tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=6 mult=6
* The offset reaches the demodulator times the divider's ratio, where a clock
* off 50 % duty turns it into output, so pair and loads are large. Pair, fixed
* loads and steered loads made all of it: with their mismatch taken out, a
* draw of 30 samples kept 0.1 mV at tt.
* 3 uA in weak inversion, 1280 um2 against the lvt's large Vt mismatch
XM1 x1 gp tail tail sky130_fd_pr__pfet_01v8_lvt W=320 L=4 nf=1 ad=46.4 as=46.4 pd=324.64 ps=324.64
* matched to XM1
XM2 x2 gn tail tail sky130_fd_pr__pfet_01v8_lvt W=320 L=4 nf=1 ad=46.4 as=46.4 pd=324.64 ps=324.64
* Each load is a fixed long device that carries two thirds of the current and
* a small one that the CMFB steers. Long loads on cmi put a pole at the diode
* node inside the common-mode loop: they left an earlier CMFB 4 deg of margin
* at ff_hot, and steered units of L = 12 leave this one 36 deg.
* 2 uA, two 32/16 units from nfix, 1024 um2 at the 16/8 unit's current density
XM3a k1 nfix vss vss sky130_fd_pr__nfet_01v8 W=32 L=16 nf=1 ad=9.28 as=9.28 pd=65.16 ps=65.16 m=2 mult=2
* as XM3a
XM4a k2 nfix vss vss sky130_fd_pr__nfet_01v8 W=32 L=16 nf=1 ad=9.28 as=9.28 pd=65.16 ps=65.16 m=2 mult=2
* 1 uA steered part, a copy of the XMcd diode; long, so its gm is small against the
* pair's, and narrow, so the gate capacitance at cmi stays out of the common-mode loop.
* 2/6 units, twice the area of the 1/6 ones they replaced for half the offset
* share, at the cost of about 11 deg of common-mode margin at ff_hot.
* With a smaller share the CMFB had to move it by 30 % against the tail's own
* mismatch, and the output common mode left vcm by up to 35 mV.
XM3 k1 cmi vss vss sky130_fd_pr__nfet_01v8 W=2 L=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
* as XM3
XM4 k2 cmi vss vss sky130_fd_pr__nfet_01v8 W=2 L=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
* 1 uA into the fixed loads' diode, which they mirror twice
XMfb nfix ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* diode, the XM3a unit
XMnf nfix nfix vss vss sky130_fd_pr__nfet_01v8 W=32 L=16 nf=1 ad=9.28 as=9.28 pd=65.16 ps=65.16
* cascode for first-stage gain
XM3c x1 ncas k1 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* cascode for first-stage gain
XM4c x2 ncas k2 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode bias
* The cascodes' gate is a copy of their source-gate voltage over 0.3 V of poly, so the
* loads keep about 0.3 V whatever vcm does. With the gate on vcm, ss with low poly
* (vcm 0.59 V) left the loads 42 mV and the high-pass corner went to 1.1 kHz.
* 1 uA into the bias stack
XMcbp ncas ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* diode at two thirds of the cascodes' current density
XMcbd ncas ncas ncb vss sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 0.30 Mohm, the loads' headroom
XRcb ncb vss vss sky130_fd_pr__res_high_po W=0.35 L=323

* output stage
* 6 uA class-A driver, short so that x1 stays light for the zero resistor
XM5 op x1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
* 6 uA class-A driver, short so that x2 stays light for the zero resistor
XM6 on x2 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
* 6 uA source, for loop gain into the divider and low-pass legs
XM7 op ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=6 mult=6
* 6 uA source, as XM7
XM8 on ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=6 mult=6

* Miller compensation
* The common-mode loop crosses near 9 MHz, close to the output pole that the demodulator
* and low-pass legs set, so each Miller capacitor has a series resistor of about 4/gm5.
* That moves the Miller zero into the left half plane, where it gives back the phase.
* 33 kohm, 4/gm5 at 6 uA
XRzp x1 zp vss sky130_fd_pr__res_high_po W=0.35 L=33
* 33 kohm, 4/gm5 at 6 uA
XRzn x2 zn vss sky130_fd_pr__res_high_po W=0.35 L=33
* sets GBW = gm1/Cc near 25 MHz
XCcp zp op sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
* sets GBW = gm1/Cc near 25 MHz
XCcn zn on sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85

* common-mode feedback
* The loop senses tc, the centre of the output divider, which stays at the
* output common mode however far the outputs swing apart. Pairs driven from op
* and on each saturate beyond about 70 mV, read balanced whatever the common
* mode, and let a mismatch sample settle with both outputs high and the MRC off.
* one unit cell a side carries the sense node past the divider's pole
XCsp op tc sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
* as XCsp
XCsn on tc sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
* 1 uA tail
XMct1 ct1 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 1 uA tail
XMct2 ct2 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 0.5 uA sense device, wide for a low source-gate voltage
XMc1 cmo tc ct1 ct1 sky130_fd_pr__pfet_01v8_lvt W=6 L=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 0.5 uA reference device, as the sense device
XMc2 cref vcm ct1 ct1 sky130_fd_pr__pfet_01v8_lvt W=6 L=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 0.5 uA sense device, wide for a low source-gate voltage
XMc3 cmo tc ct2 ct2 sky130_fd_pr__pfet_01v8_lvt W=6 L=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 0.5 uA reference device, as the sense device
XMc4 cref vcm ct2 ct2 sky130_fd_pr__pfet_01v8_lvt W=6 L=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Both diodes sit under a cascode like XM3 so that the mirror holds at equal VDS.
* same cascode as XM3c
XMcdc cmo ncas kd vss sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 1 uA, as XM3 and XM4
XMcd kd cmo vss vss sky130_fd_pr__nfet_01v8 W=2 L=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
* same cascode as XMcdc
XMcrc cref ncas kr vss sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 1 uA, matches XMcd
XMcr kr cref vss vss sky130_fd_pr__nfet_01v8 W=2 L=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2

* output divider for the DC path
* The MRC in the core runs from tp and tn, which carry a quarter of the output
* swing, so that it stays near zero VDS at ten times full-scale quadrature.
* The feedback resistance is four times the MRC's, and so is the OTA's offset
* at the outputs, and the MRC strings' leakage drop. With a ratio of 8 and
* one C2 cell, those two gave 7 to 8 mV rms at the demodulator over a draw of
* 30 samples, where a clock 1 % off 50 % duty allows 10 mV at 3 sigma; a
* ratio of 4 with two C2 cells keeps the high-pass corner with the same MRC.
* A ratio of 10 put the high-pass corner lower but the demodulator saw up to
* 60 mV of offset. The centre sits at the output common mode and carries no DC.
* 1.5 Mohm as three units of XRd2p, which sets the ratio of 4
XRd1pa op dp1 vss sky130_fd_pr__res_high_po W=0.35 L=540
* as XRd1pa
XRd1pb dp1 dp2 vss sky130_fd_pr__res_high_po W=0.35 L=540
* as XRd1pa
XRd1pc dp2 tp vss sky130_fd_pr__res_high_po W=0.35 L=540
* 0.5 Mohm; 2 Mohm a side keeps the loaded gain within 0.8 % of C1/C2
XRd2p tp tc vss sky130_fd_pr__res_high_po W=0.35 L=540
* as XRd2p
XRd2n tc tn vss sky130_fd_pr__res_high_po W=0.35 L=540
* as XRd1pa
XRd1na on dn1 vss sky130_fd_pr__res_high_po W=0.35 L=540
* as XRd1pa
XRd1nb dn1 dn2 vss sky130_fd_pr__res_high_po W=0.35 L=540
* as XRd1pa
XRd1nc dn2 tn vss sky130_fd_pr__res_high_po W=0.35 L=540

.ends hazel_gain
