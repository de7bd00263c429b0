# div2_cml: CML-to-CMOS converters that lost the swing or the duty cycle at 3 GHz

**Seen.** The slave of the divide-by-2 gives ~0.3 V peak-to-peak a side at 3 GHz (6.0 GHz in).
Four converters failed before the one in the file:
1. NMOS pair into two PMOS diodes, mirrored push-pull onto one node (100 uA): the node swung
   0.35 to 0.79 V and out stayed at 0 (div_cml_tran, tt).
2. Slave outputs AC coupled into inverters held at a replica trip point: ~0.23 V pp at the
   inverter, gain ~2 a stage at 3 GHz; out reached only 0 to 0.65 V (tt).
3. One CML pre-amp (300 uA, 2.7 kohm) then the AC-coupled inverters: fine at tt, but at ss the
   inverter chain drifted off centre and out's duty was 67 to 88 %, with missing pulses.
4. As 3 with a second coupling before the driver, or cross-coupled inverters: duty 31 % or a
   stuck latch at ss.

**Cause.** An inverter held at its trip point has a gain-bandwidth of about ft/3 (~6 GHz at
Vgs 0.6 V, gmid_nmos.csv), so a slow 3 GHz sine of a few hundred mV gives slow, low outputs; each
single-ended inverter then shifts the centre of the next (its transfer is not symmetric), and at
ss (1.14 V, 125 C) that skew became a missing or merged pulse. The mirror converter's nodes were
too slow at 100 uA.

**Fix.** Two more CML stages, DC coupled: stage 1 (300 uA, 2 kohm, gain ~2.4) switches stage 2
fully; stage 2 (500 uA, 2.2 kohm) swings ~1 V from vdd down to ~0.3 V with ~30 ps edges; a
ratio-3 inverter and a scale-4 driver then give a rail-to-rail out (a scale-6 driver loaded that
inverter: ss toggled only up to 6.5 GHz; 7.0 GHz with scale 4). Cost 0.96 mW at tt
(div2_cml 1.79 mW in all, budget 2.5 mW).

**Runs that showed it.** div_cml_tran at tt and ss with each variant (copies under
build/runs/div/exp); the fix: div_cml_tran and div_chain_tran at tt and ss, div_cml_fmax at ss.
