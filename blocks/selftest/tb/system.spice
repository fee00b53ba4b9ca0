* System bench of the self-test core ($TITLE): a test signal through the element, read by the
* amplifier.  DUT: the core's extracted netlist without the clock cell (blocks.selftest.signoff
* pex_gds: ports CK_PH1 CK_PH1B CK_PH2 CK_PH2B where the clock cell's outputs land); the clock text drives
* them: the clock block (XSPICE divider + transistor-level shifters, DVDD 1.8 V, MCLK 1.28 MHz) or
* ideal voltage sources (the CI form).
* Supplies through the amplifier's package model (2 nH + 0.1 Ohm per pin).  IREF: the chip's
* reference current (5 uA), as in the amplifier's benches.  INN (reference electrode) at VCM.
* TEST: VTEST (VCM + the element's DC gate current x RREF, the tester's DC servo) + three tones of the amplitude and frequencies the Python sets; RREF (on chip) takes it to INP, where the
* element (IN on INP, RET on AVSS) divides it: V(INP) = V(TEST) Z / (Z + RREF).
* VB from 50 Ohm at 0 V (no bulk bias, the element's row condition); DNW at 1.8 V (as the element's
* bench).  Load 5 pF per output.
.include $MODELS
.include $DUT
$CLOCKINC
.temp $TEMP
.param vdd=$VDD vcm=$VCM
VDDS vdds 0 dc {vdd}
LPD vdds vdd1 2n
RPD vdd1 AVDD 0.1
VSSS vsss 0 dc 0
LPS vsss vss1 2n
RPS vss1 AVSS 0.1
IREF AVDD IREF dc 5u
* tones on TEST (measurement run) or on INN (calibration run: G(f) = Vo / (V(TEST) - V(INN)))
VN1 n1 0 dc {vcm} $NTONE1
VN2 n2 n1 dc 0 $NTONE2
VN3 INN n2 dc 0 $NTONE3
VT1 t1 0 dc $VTEST $TONE1
VT2 t2 t1 dc 0 $TONE2
VT3 TEST t2 dc 0 $TONE3
VVB vbs 0 dc 0
RVB vbs VB 50
VDNW DNW 0 dc 1.8
CLP OUTP 0 5p
CLN OUTN 0 5p
$CLOCKS
VDVSS DVSS 0 dc 0
XCORE $COREPINS selftest_core
* operating point by source stepping, as the amplifier's benches (gmin stepping found false points).
* No power-up ramp here (unlike the amplifier's benches): with AVDD at 0 V the switches' junctions
* pull INP, and it recovers through RREF and the element for milliseconds; the clocks start in phase 1
.option gminsteps=0
$OPTIONS
.nodeset v(OUTP)={vcm} v(OUTN)={vcm} v(INP)={vcm}
.control
tran 50n $TSTOP 0 $MAXSTEP
wrdata sys.dat v(outp)-v(outn) v(test)-v(inn) i(VDDS) v(outp)+v(outn) i(VDDD) v(inp)-v(inn) v(ck_ph1) v(ck_ph1b) v(ck_ph2) v(ck_ph2b) $PROBE
.endc
.end
