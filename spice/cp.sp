* cp: current-steering charge pump, Icp = ICP[5:0] x 1 uA up to code 32 (a higher code adds almost no current), with a 0.25 Icp bleed (doc/design-notes.md, cp)
.subckt cp VDD VSS UP UPB DN DNB IREF_CP IB_UGB ICP5 ICP4 ICP3 ICP2 ICP1 ICP0 FORCE FSEL1 FSEL0
+ VL VM VH VCP VHI VLO

* ---------------------------------------------------------------- reference: IREF_CP -> PB (1 uA units)
* Self-cascoded NMOS mirror 10:4: the lower device sits at the same small Vds on both sides, so
* the 4 uA copy does not see the PMOS diode's 0.7 V on its drain (lv NMOS DIBL would add ~10 %).
XMRT IREF_CP IREF_CP RA VSS sg13_lv_nmos w=8u l=1u m=10 $ upper half of the composite diode, wide so the lower one stays near triode edge
XMRB RA IREF_CP VSS VSS sg13_lv_nmos w=2u l=4u m=10 $ lower half: long L, 10 units of 1 uA
XMMT PB IREF_CP RB VSS sg13_lv_nmos w=8u l=1u m=4 $ upper half of the 4 uA copy, absorbs the PMOS diode's drain voltage
XMMB RB IREF_CP VSS VSS sg13_lv_nmos w=2u l=4u m=4 $ lower half of the copy, 4 of the 10 reference units
XMPB PB PB VDD VDD sg13_lv_pmos w=4u l=2u ng=2 m=4 $ PMOS diode, 4 pump units at 1 uA each: sets PB for every source unit

* ---------------------------------------------------------------- code and FORCE logic
XMFI1 FORCEB FORCE VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ inverter, static control
XMFI2 FORCEB FORCE VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ inverter, static control
* ENBk = NAND(ICPk, FORCEB): bit k on only while not forcing; ENk its complement
XMA5a ENB5 ICP5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ NAND pull-up, static
XMA5b ENB5 FORCEB VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ NAND pull-up, static
XMA5c ENB5 ICP5 A5 VSS sg13_lv_nmos w=0.6u l=0.13u $ NAND series pull-down, 2x for the stack
XMA5d A5 FORCEB VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ NAND series pull-down, 2x for the stack
XMA5e EN5 ENB5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ inverter, static
XMA5f EN5 ENB5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ inverter, static
XMA4a ENB4 ICP4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ NAND pull-up, static
XMA4b ENB4 FORCEB VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ NAND pull-up, static
XMA4c ENB4 ICP4 A4 VSS sg13_lv_nmos w=0.6u l=0.13u $ NAND series pull-down, 2x for the stack
XMA4d A4 FORCEB VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ NAND series pull-down, 2x for the stack
XMA4e EN4 ENB4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ inverter, static
XMA4f EN4 ENB4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ inverter, static
XMA3a ENB3 ICP3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ NAND pull-up, static
XMA3b ENB3 FORCEB VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ NAND pull-up, static
XMA3c ENB3 ICP3 A3 VSS sg13_lv_nmos w=0.6u l=0.13u $ NAND series pull-down, 2x for the stack
XMA3d A3 FORCEB VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ NAND series pull-down, 2x for the stack
XMA3e EN3 ENB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ inverter, static
XMA3f EN3 ENB3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ inverter, static
XMA2a ENB2 ICP2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ NAND pull-up, static
XMA2b ENB2 FORCEB VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ NAND pull-up, static
XMA2c ENB2 ICP2 A2 VSS sg13_lv_nmos w=0.6u l=0.13u $ NAND series pull-down, 2x for the stack
XMA2d A2 FORCEB VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ NAND series pull-down, 2x for the stack
XMA2e EN2 ENB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ inverter, static
XMA2f EN2 ENB2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ inverter, static
XMA1a ENB1 ICP1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ NAND pull-up, static
XMA1b ENB1 FORCEB VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ NAND pull-up, static
XMA1c ENB1 ICP1 A1 VSS sg13_lv_nmos w=0.6u l=0.13u $ NAND series pull-down, 2x for the stack
XMA1d A1 FORCEB VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ NAND series pull-down, 2x for the stack
XMA1e EN1 ENB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ inverter, static
XMA1f EN1 ENB1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ inverter, static
XMA0a ENB0 ICP0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ NAND pull-up, static
XMA0b ENB0 FORCEB VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ NAND pull-up, static
XMA0c ENB0 ICP0 A0 VSS sg13_lv_nmos w=0.6u l=0.13u $ NAND series pull-down, 2x for the stack
XMA0d A0 FORCEB VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ NAND series pull-down, 2x for the stack
XMA0e EN0 ENB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ inverter, static
XMA0f EN0 ENB0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ inverter, static

* ---------------------------------------------------------------- source units (PMOS, 1 uA each)
* Every unit's gate stays on PB and its drain is steered per bit: on bits to PS, off bits to DUM,
* which follows VCP. A code change then moves no gate charge (T3).
XMPU5 PS5 PB VDD VDD sg13_lv_pmos w=4u l=2u ng=2 m=32 $ bit 5: 32 source units; W/L = 2 at 1 uA, in saturation down to Vsd ~ 0.15 V, within +1/-3 % over Vsd 0.2..1.0 V
XMPU4 PS4 PB VDD VDD sg13_lv_pmos w=4u l=2u ng=2 m=16 $ bit 4: 16 source units
XMPU3 PS3 PB VDD VDD sg13_lv_pmos w=4u l=2u ng=2 m=8 $ bit 3: 8 source units
XMPU2 PS2 PB VDD VDD sg13_lv_pmos w=4u l=2u ng=2 m=4 $ bit 2: 4 source units
XMPU1 PS1 PB VDD VDD sg13_lv_pmos w=4u l=2u ng=2 m=2 $ bit 1: 2 source units
XMPU0 PS0 PB VDD VDD sg13_lv_pmos w=4u l=2u ng=2 $ bit 0: 1 source unit
XMPN5 PS5 EN5 PS VSS sg13_lv_nmos w=0.3u l=0.13u m=32 $ bit on: to PS, NMOS half; 0.3u a unit keeps the drop under 10 mV mid-rail
XMPP5 PS5 ENB5 PS VDD sg13_lv_pmos w=0.6u l=0.13u m=32 $ bit on: to PS, PMOS half, 2x for the hole mobility
XMPD5 PS5 ENB5 DUM VSS sg13_lv_nmos w=0.3u l=0.13u m=32 $ bit off: to DUM, NMOS half, same size so the drain does not move at the change
XMPE5 PS5 EN5 DUM VDD sg13_lv_pmos w=0.6u l=0.13u m=32 $ bit off: to DUM, PMOS half
XMPN4 PS4 EN4 PS VSS sg13_lv_nmos w=0.3u l=0.13u m=16 $ bit on: to PS, NMOS half
XMPP4 PS4 ENB4 PS VDD sg13_lv_pmos w=0.6u l=0.13u m=16 $ bit on: to PS, PMOS half
XMPD4 PS4 ENB4 DUM VSS sg13_lv_nmos w=0.3u l=0.13u m=16 $ bit off: to DUM, NMOS half
XMPE4 PS4 EN4 DUM VDD sg13_lv_pmos w=0.6u l=0.13u m=16 $ bit off: to DUM, PMOS half
XMPN3 PS3 EN3 PS VSS sg13_lv_nmos w=0.3u l=0.13u m=8 $ bit on: to PS, NMOS half
XMPP3 PS3 ENB3 PS VDD sg13_lv_pmos w=0.6u l=0.13u m=8 $ bit on: to PS, PMOS half
XMPD3 PS3 ENB3 DUM VSS sg13_lv_nmos w=0.3u l=0.13u m=8 $ bit off: to DUM, NMOS half
XMPE3 PS3 EN3 DUM VDD sg13_lv_pmos w=0.6u l=0.13u m=8 $ bit off: to DUM, PMOS half
XMPN2 PS2 EN2 PS VSS sg13_lv_nmos w=0.3u l=0.13u m=4 $ bit on: to PS, NMOS half
XMPP2 PS2 ENB2 PS VDD sg13_lv_pmos w=0.6u l=0.13u m=4 $ bit on: to PS, PMOS half
XMPD2 PS2 ENB2 DUM VSS sg13_lv_nmos w=0.3u l=0.13u m=4 $ bit off: to DUM, NMOS half
XMPE2 PS2 EN2 DUM VDD sg13_lv_pmos w=0.6u l=0.13u m=4 $ bit off: to DUM, PMOS half
XMPN1 PS1 EN1 PS VSS sg13_lv_nmos w=0.3u l=0.13u m=2 $ bit on: to PS, NMOS half
XMPP1 PS1 ENB1 PS VDD sg13_lv_pmos w=0.6u l=0.13u m=2 $ bit on: to PS, PMOS half
XMPD1 PS1 ENB1 DUM VSS sg13_lv_nmos w=0.3u l=0.13u m=2 $ bit off: to DUM, NMOS half
XMPE1 PS1 EN1 DUM VDD sg13_lv_pmos w=0.6u l=0.13u m=2 $ bit off: to DUM, PMOS half
XMPN0 PS0 EN0 PS VSS sg13_lv_nmos w=0.3u l=0.13u $ bit on: to PS, NMOS half
XMPP0 PS0 ENB0 PS VDD sg13_lv_pmos w=0.6u l=0.13u $ bit on: to PS, PMOS half
XMPD0 PS0 ENB0 DUM VSS sg13_lv_nmos w=0.3u l=0.13u $ bit off: to DUM, NMOS half
XMPE0 PS0 EN0 DUM VDD sg13_lv_pmos w=0.6u l=0.13u $ bit off: to DUM, PMOS half

* ---------------------------------------------------------------- sink units (NMOS, gate from the replica loop)
* Gates always on NBR, drains steered per bit like the source units.
XMNU5 NS5 NBR VSS VSS sg13_lv_nmos w=2u l=4u ng=2 m=32 $ bit 5: 32 sink units; L = 4u for the least DIBL that fits 8 um2 a unit
XMNU4 NS4 NBR VSS VSS sg13_lv_nmos w=2u l=4u ng=2 m=16 $ bit 4: 16 sink units
XMNU3 NS3 NBR VSS VSS sg13_lv_nmos w=2u l=4u ng=2 m=8 $ bit 3: 8 sink units
XMNU2 NS2 NBR VSS VSS sg13_lv_nmos w=2u l=4u ng=2 m=4 $ bit 2: 4 sink units
XMNU1 NS1 NBR VSS VSS sg13_lv_nmos w=2u l=4u ng=2 m=2 $ bit 1: 2 sink units
XMNU0 NS0 NBR VSS VSS sg13_lv_nmos w=2u l=4u ng=2 $ bit 0: 1 sink unit
XMNN5 NS5 EN5 NS VSS sg13_lv_nmos w=0.3u l=0.13u m=32 $ bit on: to NS, NMOS half
XMNP5 NS5 ENB5 NS VDD sg13_lv_pmos w=0.6u l=0.13u m=32 $ bit on: to NS, PMOS half
XMND5 NS5 ENB5 DUM VSS sg13_lv_nmos w=0.3u l=0.13u m=32 $ bit off: to DUM, NMOS half
XMNE5 NS5 EN5 DUM VDD sg13_lv_pmos w=0.6u l=0.13u m=32 $ bit off: to DUM, PMOS half
XMNN4 NS4 EN4 NS VSS sg13_lv_nmos w=0.3u l=0.13u m=16 $ bit on: to NS, NMOS half
XMNP4 NS4 ENB4 NS VDD sg13_lv_pmos w=0.6u l=0.13u m=16 $ bit on: to NS, PMOS half
XMND4 NS4 ENB4 DUM VSS sg13_lv_nmos w=0.3u l=0.13u m=16 $ bit off: to DUM, NMOS half
XMNE4 NS4 EN4 DUM VDD sg13_lv_pmos w=0.6u l=0.13u m=16 $ bit off: to DUM, PMOS half
XMNN3 NS3 EN3 NS VSS sg13_lv_nmos w=0.3u l=0.13u m=8 $ bit on: to NS, NMOS half
XMNP3 NS3 ENB3 NS VDD sg13_lv_pmos w=0.6u l=0.13u m=8 $ bit on: to NS, PMOS half
XMND3 NS3 ENB3 DUM VSS sg13_lv_nmos w=0.3u l=0.13u m=8 $ bit off: to DUM, NMOS half
XMNE3 NS3 EN3 DUM VDD sg13_lv_pmos w=0.6u l=0.13u m=8 $ bit off: to DUM, PMOS half
XMNN2 NS2 EN2 NS VSS sg13_lv_nmos w=0.3u l=0.13u m=4 $ bit on: to NS, NMOS half
XMNP2 NS2 ENB2 NS VDD sg13_lv_pmos w=0.6u l=0.13u m=4 $ bit on: to NS, PMOS half
XMND2 NS2 ENB2 DUM VSS sg13_lv_nmos w=0.3u l=0.13u m=4 $ bit off: to DUM, NMOS half
XMNE2 NS2 EN2 DUM VDD sg13_lv_pmos w=0.6u l=0.13u m=4 $ bit off: to DUM, PMOS half
XMNN1 NS1 EN1 NS VSS sg13_lv_nmos w=0.3u l=0.13u m=2 $ bit on: to NS, NMOS half
XMNP1 NS1 ENB1 NS VDD sg13_lv_pmos w=0.6u l=0.13u m=2 $ bit on: to NS, PMOS half
XMND1 NS1 ENB1 DUM VSS sg13_lv_nmos w=0.3u l=0.13u m=2 $ bit off: to DUM, NMOS half
XMNE1 NS1 EN1 DUM VDD sg13_lv_pmos w=0.6u l=0.13u m=2 $ bit off: to DUM, PMOS half
XMNN0 NS0 EN0 NS VSS sg13_lv_nmos w=0.3u l=0.13u $ bit on: to NS, NMOS half
XMNP0 NS0 ENB0 NS VDD sg13_lv_pmos w=0.6u l=0.13u $ bit on: to NS, PMOS half
XMND0 NS0 ENB0 DUM VSS sg13_lv_nmos w=0.3u l=0.13u $ bit off: to DUM, NMOS half
XMNE0 NS0 EN0 DUM VDD sg13_lv_pmos w=0.6u l=0.13u $ bit off: to DUM, PMOS half

* ---------------------------------------------------------------- bleed: 0.25 Icp always drawn from VCP
* The bleed mirrors five source units through its own diode, not NBR: on NBR the replica's
* correction, which follows the low-passed VCP, made the bleed an extra 290 fF at VCP near fc.
* Its units stay biased too: an on bit's bleed goes to VCP, an off bit's to DUM.
XMBLI NBL PB VDD VDD sg13_lv_pmos w=4u l=2u ng=2 m=5 $ 5 source units (5 uA): the bleed follows Icp over codes and corners
XMBLD NBL NBL VSS VSS sg13_lv_nmos w=0.8u l=10u m=22 $ diode of 22 devices: at VCP a device carries 8 % more than here at 0.3 V (DIBL), so about 0.25 uA each
XMBL5 BL5 NBL VSS VSS sg13_lv_nmos w=0.8u l=10u m=32 $ bit 5: 32 x 0.25 uA; L = 10u for little DIBL between the diode's 0.3 V and VCP, 0.8 um wide (a 0.4u/4u device spread 0.20..0.24 of a unit over corners by its narrow width)
XMBL4 BL4 NBL VSS VSS sg13_lv_nmos w=0.8u l=10u m=16 $ bit 4: 16 x 0.25 uA
XMBL3 BL3 NBL VSS VSS sg13_lv_nmos w=0.8u l=10u m=8 $ bit 3: 8 x 0.25 uA
XMBL2 BL2 NBL VSS VSS sg13_lv_nmos w=0.8u l=10u m=4 $ bit 2: 4 x 0.25 uA
XMBL1 BL1 NBL VSS VSS sg13_lv_nmos w=0.8u l=10u m=2 $ bit 1: 2 x 0.25 uA
XMBL0 BL0 NBL VSS VSS sg13_lv_nmos w=0.8u l=10u $ bit 0: 1 x 0.25 uA
XMKN5 BL5 EN5 VCP VSS sg13_lv_nmos w=0.3u l=0.13u m=4 $ bit on: to VCP, NMOS half; one 0.3u half per 8 uA, the bleed's drop is harmless
XMKP5 BL5 ENB5 VCP VDD sg13_lv_pmos w=0.6u l=0.13u m=4 $ bit on: to VCP, PMOS half
XMKD5 BL5 ENB5 DUM VSS sg13_lv_nmos w=0.3u l=0.13u m=4 $ bit off: to DUM, NMOS half
XMKE5 BL5 EN5 DUM VDD sg13_lv_pmos w=0.6u l=0.13u m=4 $ bit off: to DUM, PMOS half
XMKN4 BL4 EN4 VCP VSS sg13_lv_nmos w=0.3u l=0.13u m=2 $ bit on: to VCP, NMOS half
XMKP4 BL4 ENB4 VCP VDD sg13_lv_pmos w=0.6u l=0.13u m=2 $ bit on: to VCP, PMOS half
XMKD4 BL4 ENB4 DUM VSS sg13_lv_nmos w=0.3u l=0.13u m=2 $ bit off: to DUM, NMOS half
XMKE4 BL4 EN4 DUM VDD sg13_lv_pmos w=0.6u l=0.13u m=2 $ bit off: to DUM, PMOS half
XMKN3 BL3 EN3 VCP VSS sg13_lv_nmos w=0.3u l=0.13u $ bit on: to VCP, NMOS half
XMKP3 BL3 ENB3 VCP VDD sg13_lv_pmos w=0.6u l=0.13u $ bit on: to VCP, PMOS half
XMKD3 BL3 ENB3 DUM VSS sg13_lv_nmos w=0.3u l=0.13u $ bit off: to DUM, NMOS half
XMKE3 BL3 EN3 DUM VDD sg13_lv_pmos w=0.6u l=0.13u $ bit off: to DUM, PMOS half
XMKN2 BL2 EN2 VCP VSS sg13_lv_nmos w=0.3u l=0.13u $ bit on: to VCP, NMOS half
XMKP2 BL2 ENB2 VCP VDD sg13_lv_pmos w=0.6u l=0.13u $ bit on: to VCP, PMOS half
XMKD2 BL2 ENB2 DUM VSS sg13_lv_nmos w=0.3u l=0.13u $ bit off: to DUM, NMOS half
XMKE2 BL2 EN2 DUM VDD sg13_lv_pmos w=0.6u l=0.13u $ bit off: to DUM, PMOS half
XMKN1 BL1 EN1 VCP VSS sg13_lv_nmos w=0.3u l=0.13u $ bit on: to VCP, NMOS half
XMKP1 BL1 ENB1 VCP VDD sg13_lv_pmos w=0.6u l=0.13u $ bit on: to VCP, PMOS half
XMKD1 BL1 ENB1 DUM VSS sg13_lv_nmos w=0.3u l=0.13u $ bit off: to DUM, NMOS half
XMKE1 BL1 EN1 DUM VDD sg13_lv_pmos w=0.6u l=0.13u $ bit off: to DUM, PMOS half
XMKN0 BL0 EN0 VCP VSS sg13_lv_nmos w=0.3u l=0.13u $ bit on: to VCP, NMOS half
XMKP0 BL0 ENB0 VCP VDD sg13_lv_pmos w=0.6u l=0.13u $ bit on: to VCP, PMOS half
XMKD0 BL0 ENB0 DUM VSS sg13_lv_nmos w=0.3u l=0.13u $ bit off: to DUM, NMOS half
XMKE0 BL0 EN0 DUM VDD sg13_lv_pmos w=0.6u l=0.13u $ bit off: to DUM, PMOS half

* ---------------------------------------------------------------- steering switches (transmission gates)
* Shared by all bits: ~15 mV drop at 32 uA mid-rail (a TG's worst point), fast enough for 200 ps pulses.
XMSU1 PS UP VCP VSS sg13_lv_nmos w=2.4u l=0.13u $ UP to VCP, NMOS half (conducts at low VCP)
XMSU2 PS UPB VCP VDD sg13_lv_pmos w=4.8u l=0.13u $ UP to VCP, PMOS half (conducts at high VCP)
XMSU3 PS UPB DUM VSS sg13_lv_nmos w=2.4u l=0.13u $ UP off: source to dummy, NMOS half
XMSU4 PS UP DUM VDD sg13_lv_pmos w=4.8u l=0.13u $ UP off: source to dummy, PMOS half
XMSD1 NS DN VCP VSS sg13_lv_nmos w=2.4u l=0.13u $ DN to VCP, NMOS half
XMSD2 NS DNB VCP VDD sg13_lv_pmos w=4.8u l=0.13u $ DN to VCP, PMOS half
XMSD3 NS DNB DUM VSS sg13_lv_nmos w=2.4u l=0.13u $ DN off: sink from dummy, NMOS half
XMSD4 NS DN DUM VDD sg13_lv_pmos w=4.8u l=0.13u $ DN off: sink from dummy, PMOS half

* ---------------------------------------------------------------- replica loop: sink = source at VCP
* Replica of 2 units with a TG of 1/16 the width (same drop a unit as code 32), always on.
XMPR RPS PB VDD VDD sg13_lv_pmos w=4u l=2u ng=2 m=2 $ replica source, 2 units
XMRS1 RPS VDD REP VSS sg13_lv_nmos w=0.15u l=0.13u $ replica TG, NMOS half, 1/16 of the main TG
XMRS2 RPS VSS REP VDD sg13_lv_pmos w=0.3u l=0.13u $ replica TG, PMOS half
XMRS3 RNS VDD REP VSS sg13_lv_nmos w=0.15u l=0.13u $ replica TG, NMOS half
XMRS4 RNS VSS REP VDD sg13_lv_pmos w=0.3u l=0.13u $ replica TG, PMOS half
XMNR RNS NBR VSS VSS sg13_lv_nmos w=2u l=4u ng=2 m=2 $ replica sink, 2 units
XCR REP VSS cap_cmim w=40u l=40u $ 2.4 pF: dominant pole of the replica loop, below the NBR node pole (~3 MHz); sized with RA's gain: at most 3.8 dB of peaking from VCPF to REP over corners and the range (4.9 dB with 0.6 pF and the weaker RA)
* NBR: NMOS diode of 4 units fed by I0 (4 source units) plus the amplifier's correction current
XMNB NBR NBR VSS VSS sg13_lv_nmos w=2u l=4u ng=2 m=4 $ sink-unit diode, 4 units: NBR for every sink unit
XMI0 NBR PB VDD VDD sg13_lv_pmos w=4u l=2u ng=2 m=4 $ nominal diode current, 4 source units: the amplifier only trims DIBL
* RA reads VCP through a 500 ns low-pass. On raw VCP, which swings +-90 mV within a cycle, the
* loop carried one cycle's error into the sink current of the next ones (charge with memory).
* REP's standing error against VCPF turns into UP/DN mismatch wherever the units' currents slope
* with VCP, so RA's gain sets the match at the ends of the range (-37 mV at VH + 0.1 V, ss_hot,
* with 2 uA tails and 1:1 mirrors; -12 mV now).
XRLP VCP VCPF VSS rppd w=0.5u l=1900u b=0 $ ~1 M: draws at most 0.1 uA from VCP while VCPF lags a 100 mV move
XCLP VCPF VSS cap_cmim w=18u l=18u $ 0.5 pF: RC ~500 ns (400 ns at ff_cold), settled within the 3 us of a pump probe
* RA: rail-to-rail transconductor, zero output at balance in every input range;
* net current into NBR = I(RP2) + I(RN1) - I(RP1) - I(RN2): REP above VCP -> more sink current
XMRNT RNT IB_UGB VSS VSS sg13_lv_nmos w=1u l=1u m=4 $ NMOS pair tail, 4 uA: alone above ~0.6 V, where the PMOS units near triode need the most correction
XMRN1 RPD1 REP RNT VSS sg13_lv_nmos w=4u l=1u $ NMOS pair, REP side; works for VCP above ~0.45 V, wide for gm
XMRN2 RPD2 VCPF RNT VSS sg13_lv_nmos w=4u l=1u $ NMOS pair, filtered-VCP side
XMRPD1 RPD1 RPD1 VDD VDD sg13_lv_pmos w=8u l=1u $ PMOS diode of the REP side, wide for a low Vsg: at 2u the NMOS pair sat in triode at VH + 0.1 V at ss_hot
XMRPD2 RPD2 RPD2 VDD VDD sg13_lv_pmos w=8u l=1u $ PMOS diode of the VCP side
XMRPM1 NBR RPD1 VDD VDD sg13_lv_pmos w=8u l=1u m=3 $ REP-side copy sourced into NBR, 1:3 for RA's gain
XMRPM2 RND1 RPD2 VDD VDD sg13_lv_pmos w=8u l=1u m=3 $ VCP-side copy flipped through RND1, 1:3 like RPM1 so that the output is zero at balance
XMRPT RPT PB_U VDD VDD sg13_lv_pmos w=2u l=1u m=2 $ PMOS pair tail, 2 uA: the correction's limit below ~0.6 V
XMRP1 RND1 REP RPT VDD sg13_lv_pmos w=8u l=1u $ PMOS pair, REP side: works for VCP below ~0.6 V
XMRP2 NBR VCPF RPT VDD sg13_lv_pmos w=8u l=1u $ PMOS pair, filtered-VCP side, straight into NBR
XMRND RND1 RND1 VSS VSS sg13_lv_nmos w=2u l=1u $ NMOS diode summing RP1 and the flipped RN2 (up to 14 uA)
XMRNM NBR RND1 VSS VSS sg13_lv_nmos w=2u l=1u $ sinks that sum from NBR, 1:1 at matched Vds (both ~0.3 V)

* ---------------------------------------------------------------- buffer bias from IB_UGB
XMBN IB_UGB IB_UGB VSS VSS sg13_lv_nmos w=1u l=1u m=10 $ IB_UGB diode, 10 uA: 1 uA per m for the tails below
XMBNP PB_U IB_UGB VSS VSS sg13_lv_nmos w=1u l=1u m=5 $ 5 uA into the PMOS bias diode
XMBP PB_U PB_U VDD VDD sg13_lv_pmos w=2u l=1u m=5 $ PMOS bias diode: 1 uA per m
XMBN2 PB2 IB_UGB VSS VSS sg13_lv_nmos w=1u l=1u m=4 $ 4 uA into the UGB load's diode
XMBP2 PB2 PB2 VDD VDD sg13_lv_pmos w=2u l=0.3u $ UGB load diode, short L: small load device, moderate inversion so the load holds to Vsd ~0.15 V

* ---------------------------------------------------------------- UGB: DUM follows VCP
* Stage 1: complementary pairs summed by mirrors (each pair's far-side current flipped), single
* ended at UX; stage 2: NMOS common source into DUM, its PMOS load's gate AC-coupled to UX
* (class AB for rising steps); Miller Cc with a nulling resistor.
XMUNT UNT IB_UGB VSS VSS sg13_lv_nmos w=1u l=1u m=12 $ NMOS pair tail, 12 uA: alone at the high end, sets the bandwidth there
XMUN1 GPA DUM UNT VSS sg13_lv_nmos w=4u l=0.3u $ NMOS pair, DUM side; wide for gm
XMUN2 GPB VCP UNT VSS sg13_lv_nmos w=4u l=0.3u $ NMOS pair, VCP side
XMUPT UPT PB_U VDD VDD sg13_lv_pmos w=2u l=1u m=12 $ PMOS pair tail, 12 uA: alone at the low end
XMUP1 GNA DUM UPT VDD sg13_lv_pmos w=8u l=0.3u $ PMOS pair, DUM side
XMUP2 GNB VCP UPT VDD sg13_lv_pmos w=8u l=0.3u $ PMOS pair, VCP side
XMUPA GPA GPA VDD VDD sg13_lv_pmos w=2u l=0.5u $ PMOS diode, L for gain at UX yet a fast mirror pole
XMUPB GPB GPB VDD VDD sg13_lv_pmos w=2u l=0.5u $ PMOS diode, NMOS pair's VCP side
XMUNA GNA GNA VSS VSS sg13_lv_nmos w=1u l=0.5u $ NMOS diode
XMUNB GNB GNB VSS VSS sg13_lv_nmos w=1u l=0.5u $ NMOS diode, PMOS pair's VCP side
XMUNF GPA GNB VSS VSS sg13_lv_nmos w=1u l=0.5u $ flip: PMOS pair's VCP-side current added to GPA
XMUPF GNA GPB VDD VDD sg13_lv_pmos w=2u l=0.5u $ flip: NMOS pair's VCP-side current added to GNA
XMUPX UX GPA VDD VDD sg13_lv_pmos w=2u l=0.5u $ stage-1 output, sources GPA's copy
XMUNX UX GNA VSS VSS sg13_lv_nmos w=1u l=0.5u $ stage-1 output, sinks GNA's copy
XMUO DUM UX VSS VSS sg13_lv_nmos w=7.5u l=0.5u $ stage 2, ~32 uA at about GNA's density: UX rests near GNA's voltage (low offset)
XMUL DUM UG VDD VDD sg13_lv_pmos w=2u l=0.3u m=8 $ stage-2 load, 8 x 4 uA at rest; short L keeps DUM light (p2 = gm2/C_DUM)
XCUG UX UG cap_cmim w=8u l=8u $ ~95 fF: couples UX's swing onto the load's gate, so a rising DUM gets several times the rest current (class AB)
XMURB UG VSS PB2 VDD sg13_lv_pmos w=0.15u l=10u $ ~MOhm pseudo-resistor: UG rests at PB2, RC ~0.3 us >> the 2 ns edges
XCU DUM UZ cap_cmim w=8.5u l=8.5u $ Miller capacitor, ~110 fF: DUM carries the units' drains (~0.5 pF), p2 is low
XRZ UZ UX VSS rppd w=0.5u l=14u b=0 $ nulling resistor ~7 k: Cc's zero moved to the left half plane, near p2
* ---------------------------------------------------------------- FB: forcing buffer (VCP to VL/VM/VH)
* mux: FSEL 0 -> VL, 1 or 3 -> VM, 2 -> VH
XMX1 F0B FSEL0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ inverter, static
XMX2 F0B FSEL0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ inverter, static
XMX3 F1B FSEL1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ inverter, static
XMX4 F1B FSEL1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ inverter, static
XMX5 SELL FSEL1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ SELL = NOR(FSEL1, FSEL0)
XMX6 SELL FSEL0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ NOR pull-down
XMX7 SELL FSEL1 X7 VDD sg13_lv_pmos w=1.2u l=0.13u $ NOR series pull-up, 2x for the stack
XMX8 X7 FSEL0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ NOR series pull-up
XMX9 SELH F1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ SELH = NOR(F1B, FSEL0)
XMX10 SELH FSEL0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ NOR pull-down
XMX11 SELH F1B X11 VDD sg13_lv_pmos w=1.2u l=0.13u $ NOR series pull-up, 2x for the stack
XMX12 X11 FSEL0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ NOR series pull-up
XMX13 SELLB SELL VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ inverter, static
XMX14 SELLB SELL VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ inverter, static
XMX15 SELHB SELH VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ inverter, static
XMX16 SELHB SELH VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ inverter, static
XMTL1 VL SELL FIN VSS sg13_lv_nmos w=0.3u l=0.13u $ mux TG, gate load only
XMTL2 VL SELLB FIN VDD sg13_lv_pmos w=0.6u l=0.13u $ mux TG, gate load only
XMTM1 VM FSEL0 FIN VSS sg13_lv_nmos w=0.3u l=0.13u $ mux TG, gate load only
XMTM2 VM F0B FIN VDD sg13_lv_pmos w=0.6u l=0.13u $ mux TG, gate load only
XMTH1 VH SELH FIN VSS sg13_lv_nmos w=0.3u l=0.13u $ mux TG, gate load only
XMTH2 VH SELHB FIN VDD sg13_lv_pmos w=0.6u l=0.13u $ mux TG, gate load only
* enable: tail gates pass IB_UGB/PB_U only while FORCE is high; the output stage is parked off
XMEN1 NB_F FORCE IB_UGB VSS sg13_lv_nmos w=0.5u l=0.13u $ tail bias pass, static
XMEN2 NB_F FORCEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ tail bias off
XMEN3 PB_F FORCEB PB_U VDD sg13_lv_pmos w=0.5u l=0.13u $ tail bias pass, static
XMEN4 PB_F FORCE VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ tail bias off
XMEN5 FX FORCEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ output NMOS gate parked at VSS
XMEN6 PB3 FORCE VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ output PMOS gate parked at VDD
* two-stage Miller buffer: the 41 pF sits at the output (p2 = gm2/41p ~ 4e7 rad/s), so stage 1
* is slow (2 uA tails, Cc ~ 2 pF) and stage 2 strong (150 uA class A, only while forcing)
XMFNT FNT NB_F VSS VSS sg13_lv_nmos w=1u l=1u m=2 $ NMOS pair tail, 2 uA
XMFN1 FPA VCP FNT VSS sg13_lv_nmos w=2u l=1u $ NMOS pair, VCP (feedback) side; stage 2 inverts
XMFN2 FPB FIN FNT VSS sg13_lv_nmos w=2u l=1u $ NMOS pair, input side
XMFPT FPT PB_F VDD VDD sg13_lv_pmos w=2u l=1u m=2 $ PMOS pair tail, 2 uA
XMFP1 FNA VCP FPT VDD sg13_lv_pmos w=4u l=1u $ PMOS pair, VCP side
XMFP2 FNB FIN FPT VDD sg13_lv_pmos w=4u l=1u $ PMOS pair, input side
XMFPA FPA FPA VDD VDD sg13_lv_pmos w=1u l=1u $ PMOS diode, L = 1u for stage-1 gain
XMFPB FPB FPB VDD VDD sg13_lv_pmos w=1u l=1u $ PMOS diode
XMFNA FNA FNA VSS VSS sg13_lv_nmos w=0.5u l=1u $ NMOS diode
XMFNB FNB FNB VSS VSS sg13_lv_nmos w=0.5u l=1u $ NMOS diode
XMFNF FPA FNB VSS VSS sg13_lv_nmos w=0.5u l=1u $ flip into FPA
XMFPF FNA FPB VDD VDD sg13_lv_pmos w=1u l=1u $ flip into FNA
XMFPX FX FPA VDD VDD sg13_lv_pmos w=1u l=1u $ stage-1 output, sources FPA's copy
XMFNX FX FNA VSS VSS sg13_lv_nmos w=0.5u l=1u $ stage-1 output, sinks FNA's copy
XMBN3 PB3 NB_F VSS VSS sg13_lv_nmos w=1u l=1u m=5 $ 5 uA into the output load's diode, only while forcing
XMBP3 PB3 PB3 VDD VDD sg13_lv_pmos w=1u l=1u $ output load diode
XMFL FOUT PB3 VDD VDD sg13_lv_pmos w=1u l=1u m=30 $ output load, 150 uA: slews 41 pF at 3.6 V/us
XMFO FOUT FX VSS VSS sg13_lv_nmos w=37u l=1u $ output, at FNA's current density (FX sits at FNA's voltage: low offset)
* output switch: on while forcing; off, FOUT is parked at DUM (= VCP within the UGB offset), so
* the off switch has almost no Vds and the output devices' off-current goes to the UGB, not VCP
XMFS1 FOUT FORCE VCP VSS sg13_lv_nmos w=2u l=0.13u $ output switch, NMOS half: ~1 k on mid-rail, inside the loop (pole 1/(R 41p) above the GBW)
XMFS2 FOUT FORCEB VCP VDD sg13_lv_pmos w=3u l=0.13u $ output switch, PMOS half
XMFS3 FOUT FORCEB DUM VSS sg13_lv_nmos w=0.3u l=0.13u $ park FOUT at DUM while not forcing
XMFS4 FOUT FORCE DUM VDD sg13_lv_pmos w=0.6u l=0.13u $ park FOUT at DUM, PMOS half
XCF CCV FX cap_cmim w=36u l=36u $ Miller capacitor, ~2 pF: GBW ~ gm1/Cc ~ 2e7 rad/s, below p2 = gm2/41p
* Cc meets VCP through its own small switch, parked at DUM while not forcing: FX's fall at
* release lands on DUM, not on the filter (2 pF x 0.4 V would move VCP by 20 mV)
XMCS1 CCV FORCE VCP VSS sg13_lv_nmos w=0.5u l=0.13u $ Cc switch, NMOS half: a few k in series with 2 pF, a harmless zero
XMCS2 CCV FORCEB VCP VDD sg13_lv_pmos w=1u l=0.13u $ Cc switch, PMOS half
XMCS3 CCV FORCEB DUM VSS sg13_lv_nmos w=0.15u l=2u $ park Cc's plate at DUM, weakly (~0.2 M): 2 pF on DUM through 10 k would slow the UGB
XMCS4 CCV FORCE DUM VDD sg13_lv_pmos w=0.3u l=2u $ park Cc's plate at DUM, PMOS half, weakly

* ---------------------------------------------------------------- VHI: VCP above VH (NMOS pair, VH ~0.9 V)
XMHT HT IB_UGB VSS VSS sg13_lv_nmos w=1u l=1u $ tail, 1 uA
XMH1 HO VCP HT VSS sg13_lv_nmos w=1u l=1u m=4 $ pair, VCP side
XMH2 HD VH HT VSS sg13_lv_nmos w=1u l=1u m=4 $ pair, VH side
XMH1X HX VCP HT VSS sg13_lv_nmos w=1u l=1u $ hysteresis: +1/4 on the VCP side while VHI is high, nVt ln(5/4) ~ 8 mV
XMHS HO VHI HX VSS sg13_lv_nmos w=0.3u l=0.13u $ hysteresis switch
XMH3 HD HD VDD VDD sg13_lv_pmos w=1u l=1u $ mirror load diode
XMH4 HO HD VDD VDD sg13_lv_pmos w=1u l=1u $ mirror load
XMH5 H2 HO VDD VDD sg13_lv_pmos w=1u l=1u m=2 $ second stage, 2x the load's density so its trip sits at balance
XMH6 H2 IB_UGB VSS VSS sg13_lv_nmos w=1u l=1u $ second stage load, 1 uA
XMH7 H3 H2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ inverter, long L limits crowbar current on a slow edge
XMH8 H3 H2 VDD VDD sg13_lv_pmos w=0.6u l=0.5u $ inverter
XMH9 VHI H3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ output inverter
XMH10 VHI H3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ output inverter
* ---------------------------------------------------------------- VLO: VCP below VL (PMOS pair, VL ~0.3 V)
XMLT LT PB_U VDD VDD sg13_lv_pmos w=2u l=1u $ tail, 1 uA
XML1 LO VCP LT VDD sg13_lv_pmos w=2u l=1u m=4 $ pair, VCP side
XML2 LD VL LT VDD sg13_lv_pmos w=2u l=1u m=4 $ pair, VL side
XML1X LX VCP LT VDD sg13_lv_pmos w=2u l=1u $ hysteresis: +1/4 on the VCP side while VLO is high
XMLS LO VLO LX VSS sg13_lv_nmos w=0.3u l=0.13u $ hysteresis switch (node near 0.3 V: NMOS passes it)
XML3 LD LD VSS VSS sg13_lv_nmos w=1u l=1u $ mirror load diode
XML4 LO LD VSS VSS sg13_lv_nmos w=1u l=1u $ mirror load
XML5 L2 LO VSS VSS sg13_lv_nmos w=1u l=1u m=2 $ second stage, 2x density
XML6 L2 PB_U VDD VDD sg13_lv_pmos w=2u l=1u $ second stage load, 1 uA
XML7 VLO L2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ output inverter, long L on a slow edge
XML8 VLO L2 VDD VDD sg13_lv_pmos w=0.6u l=0.5u $ output inverter

* ---------------------------------------------------------------- estimated wire loads, 0.2 fF/um of metal
CWPB PB VSS 30f $ 150 um: across the source, bleed and replica units
CWNBR NBR VSS 30f $ 150 um: across the sink units and the replica
CWNBL NBL VSS 20f $ 100 um: across the bleed units
CWPS PS VSS 12f $ 60 um: bit switches to the UP steering pair
CWNS NS VSS 12f $ 60 um: bit switches to the DN steering pair
CWPS5 PS5 VSS 8f $ 40 um: along bit 5's 32 source units
CWNS5 NS5 VSS 8f $ 40 um: along bit 5's 32 sink units
CWDUM DUM VSS 24f $ 120 um: every off switch, both steering pairs and the buffer's output
CWREP REP VSS 6f $ 30 um
CWVCPF VCPF VSS 6f $ 30 um
CWRPS RPS VSS 4f $ 20 um
CWRNS RNS VSS 4f $ 20 um
CWPBU PB_U VSS 10f $ 50 um: tails of the UGB, RA, FB and VLO
CWUX UX VSS 4f $ 20 um
CWUG UG VSS 3f $ 15 um
CWFOUT FOUT VSS 6f $ 30 um
CWFX FX VSS 4f $ 20 um
.ends cp
