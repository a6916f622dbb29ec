* three fingers of one device (the middle one drawn with drain and source swapped), a lone device
.subckt cell A B G VSS
X0 a g b VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.5u l=0.13u pre_layout=0
X1 b g a VSS sg13_lv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=0.5u l=0.13u pre_layout=0
X2 a g b VSS sg13_lv_nmos ad=0.5p pd=5u as=0.6p ps=6u w=0.5u l=0.13u pre_layout=0
X3 a g b VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
Cw0 a b 1.5e-16
.ends cell
