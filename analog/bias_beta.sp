* bias_beta -- threshold-referenced unit current (|Vthp| / R) with start-up, and the CML replica bias
*
* Outputs (gate voltages of diode or replica devices):
*   vbn : NMOS diode W/L = 32u/0.5u (two 16u fingers) carrying one unit
*   vbp : PMOS diode W/L = 16u/0.5u (one finger) carrying one unit
*   icml: gate of the CML tail unit, NMOS W/L = 8u/0.5u (two 4u fingers) with its drain at
*         0.25 vdd, carrying 0.75 vdd / Rrep (Rrep = 18 kohm rppd: 50 uA at tt). A CML stage of
*         n such units and an rppd load R swings n x 0.75 vdd x R / Rrep single-ended, whatever
*         the corner and temperature.
* Unit: I = Vsg(M1) / R1 with M1 near its threshold current density, so I follows |Vthp| / R:
* 50 uA at tt, 25 C. en = 0: every branch off; leakage only (20 nA at tt, 25 C; 2.1 uA at ff, 125 C).
.subckt bias_beta en vbn vbp icml vdd vss
XIen enb en vdd vss bias_inv

* ---- threshold reference: Vsg(M1) across R1 ----
XR1  vdd x vss rppd w=1u l=31u                         ; R1: 50 uA at tt (bias_beta_op)
XM1  y x vdd vdd sg13_lv_pmos w=200u l=0.5u ng=20      ; 0.25 uA/um: near the constant-current Vth density
XM2  z y x x sg13_lv_pmos w=32u l=0.5u ng=4            ; follower, well on its source: no body effect, headroom for Mn1
XMn2 z z vss vss sg13_lv_nmos w=16u l=2u ng=2          ; unit diode; L = 2u: copies insensitive to their drain
XMn1 y z vss vss sg13_lv_nmos w=16u l=2u ng=2          ; M1's load: one unit
Cx   x vss 1f                                          ; wire allowance
Cy   y vss 1f
Cz   z vss 1f

* ---- start-up: no current, z = 0, s pulled high, Ms3 pulls y down and turns M2 on ----
XMs1 s enb vdd vdd sg13_lv_pmos w=0.5u l=10u           ; ~1.7 uA pull-up; off when en is low
XMs2 s z vss vss sg13_lv_nmos w=4u l=2u                ; a quarter unit when running: s held low
XMs3 y s vss vss sg13_lv_nmos w=1u l=0.5u              ; kick
XMs4 s enb vss vss sg13_lv_nmos w=1u l=0.13u           ; en low: no kick
Cs   s vss 1f

* ---- enable: the zero-current state ----
XMe1 y en vdd vdd sg13_lv_pmos w=1u l=0.13u            ; M2 off
XMe2 z enb vss vss sg13_lv_nmos w=1u l=0.13u           ; NMOS mirror off

* ---- unit outputs ----
XMo1 vbp z vss vss sg13_lv_nmos w=16u l=2u ng=2        ; one unit out of the vbp diode
XDp  vbp vbp vdd vdd sg13_lv_pmos w=16u l=0.5u         ; vbp diode
XMo2 co2 vbp vdd vdd sg13_lv_pmos w=16u l=0.5u         ; one unit into the vbn diode
XMc2 co2 en vbn vss sg13_lv_nmos w=8u l=0.13u          ; cascode at vdd: co2 near vbp, Mo2 at its diode's Vsd; en switch
XDn  vbn vbn vss vss sg13_lv_nmos w=32u l=0.5u ng=2    ; vbn diode
XMe3 vbn enb vss vss sg13_lv_nmos w=1u l=0.13u         ; en low: tails off
XMe4 vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u
Cco2 co2 vss 1f
XCbn vbn vss cap_cmim w=20u l=20u                      ; 0.6 pF: line filter
XCbp vbp vdd cap_cmim w=20u l=20u

* ---- CML replica: one tail unit through Rrep, its drain held at vref = 0.25 vdd ----
XRt  vdd vref vss rppd w=0.5u l=115u                   ; 3 : 1 divider, 60k + 20k: 15 uA
XRb  vref vq vss rppd w=0.5u l=38.2u
XMq  vq en vss vss sg13_lv_nmos w=4u l=0.5u            ; en low: divider open (~0.5 % of Rb when on)
XRr  vdd r vss rppd w=0.5u l=34.5u                     ; Rrep 18 kohm: 0.75 vdd at 50 uA
XMr  r icml vss vss sg13_lv_nmos w=8u l=0.5u ng=2      ; the tail unit
* amplifier: PMOS pair at 0.25 vdd, mirror load, output icml
XMa5 ta vbp vdd vdd sg13_lv_pmos w=4u l=0.5u           ; tail, a quarter unit: low gm, one dominant pole on icml
XMa1 da r ta ta sg13_lv_pmos w=8u l=0.5u               ; r on the diode side: icml rises with r
XMa2 icml vref ta ta sg13_lv_pmos w=8u l=0.5u
XMa3 da da vss vss sg13_lv_nmos w=2u l=1u
XMa4 icml da vss vss sg13_lv_nmos w=2u l=1u
XMe5 icml enb vss vss sg13_lv_nmos w=1u l=0.13u        ; en low: CML tails off
XCbc icml vss cap_cmim w=30u l=30u                     ; 1.4 pF: dominant pole, and holds icml against the tails' kick
Cr   r vss 1f
Cta  ta vss 1f
.ends bias_beta

* bias_inv -- enable inverter
.subckt bias_inv out in vdd vss
XMP out in vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN out in vss vss sg13_lv_nmos w=0.5u l=0.13u
Cw  out vss 1f                                          ; wire allowance
.ends bias_inv
