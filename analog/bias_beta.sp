* bias_beta -- beta-multiplier current reference with a start-up circuit, for the VCO and the CML
* tails (Ditmo architecture, Blocks and ports). Outputs are gate voltages of diode references:
*   vbn : NMOS W/L = 32u/0.5u (two 16u fingers) carrying 50 uA -- VCO tails and bias sinks
*   vbp : PMOS W/L = 16u/0.5u (one finger) carrying 50 uA     -- VCO gate-level currents
*   icml: NMOS W/L = 4u/0.5u carrying 50 uA (doc/ports.md)    -- div2_cml and outbuf_cml tails
* A device of m such units on an output carries m x 50 uA (same finger width and length). The
* diode voltages track Vth of each device type (architecture, VCO core).
* en = 0: the loop is forced off (p to vdd, n1 to vss), outputs to their off rails, no current.
* Reference current I = 2 (1 - 1/sqrt(K))^2 / (beta1 R^2): rises with temperature as the mobility
* falls, which holds gm/ID x I of the VCO's core devices up at 125 C.
.subckt bias_beta en vbn vbp icml vdd vss
XIen enb en vdd vss bias_inv                           ; en inverted

* ---- beta multiplier, 50 uA a branch ----
XM1  n1 n1 vss vss sg13_lv_nmos w=2u l=1u              ; diode, strong inversion; L = 1u for accuracy
XM2  p  n1 r2 vss sg13_lv_nmos w=8u l=1u ng=4          ; K = 4: I = 0.5 / (beta1 R^2) (strong inv.)
XR2  r2 vss vss rppd w=1u l=13u                         ; R = 3.4 kohm: 50 uA at tt (bias bench)
XM3  p  p  vdd vdd sg13_lv_pmos w=16u l=1u ng=2        ; PMOS mirror, diode side
XM4  n1 p  vdd vdd sg13_lv_pmos w=16u l=1u ng=2        ; PMOS mirror, feeds the NMOS diode
Cp   p vss 1f                                           ; wire allowance
Cn1  n1 vss 1f

* ---- start-up: with no current, n1 = 0, s is pulled high and Ms3 draws current from p ----
XMs1 s  vss vdd vdd sg13_lv_pmos w=0.5u l=10u          ; weak pull-up, ~1 uA
XMs2 s  n1  vss vss sg13_lv_nmos w=2u l=0.5u           ; running (n1 ~ 0.5 V): s held low
XMs3 p  s   vss vss sg13_lv_nmos w=1u l=0.5u           ; kick: pulls p down, turns the mirror on
XMs4 s  enb vss vss sg13_lv_nmos w=1u l=0.13u          ; en low: no kick
Cs   s vss 1f

* ---- enable: forces the zero-current state ----
XMe1 p  en  vdd vdd sg13_lv_pmos w=1u l=0.13u          ; en low: PMOS mirror off
XMe2 n1 enb vss vss sg13_lv_nmos w=1u l=0.13u          ; en low: NMOS side off

* ---- outputs ----
XMo1 vbn  p vdd vdd sg13_lv_pmos w=16u l=1u ng=2       ; 50 uA into the vbn diode
XDn  vbn  vbn vss vss sg13_lv_nmos w=32u l=0.5u ng=2  ; vbn diode: 16u fingers as the VCO tail diodes
XMo2 icml p vdd vdd sg13_lv_pmos w=16u l=1u ng=2       ; 50 uA into the icml diode
XDc  icml icml vss vss sg13_lv_nmos w=4u l=0.5u        ; icml diode (doc/ports.md)
XMo3 vbp  n1 vss vss sg13_lv_nmos w=2u l=1u            ; 50 uA out of the vbp diode (= M1)
XDp  vbp  vbp vdd vdd sg13_lv_pmos w=16u l=0.5u        ; vbp diode: as the VCO's level-shift PMOS
XMe3 vbn  enb vss vss sg13_lv_nmos w=1u l=0.13u        ; en low: tails off
XMe4 icml enb vss vss sg13_lv_nmos w=1u l=0.13u
XMe5 vbp  en  vdd vdd sg13_lv_pmos w=1u l=0.13u
XCbn vbn  vss cap_cmim w=20u l=20u                     ; 0.6 pF: bias line filter (200 um line)
XCbc icml vss cap_cmim w=20u l=20u
XCbp vbp  vdd cap_cmim w=20u l=20u
.ends bias_beta

* bias_inv -- enable inverter
.subckt bias_inv out in vdd vss
XMP out in vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN out in vss vss sg13_lv_nmos w=0.5u l=0.13u
Cw  out vss 1f                                          ; wire allowance
.ends bias_inv
