# vco: the saturation detector trips 10 mV from triode when cold, 85 mV when hot

- Seen: code staircases at 6.0 GHz (8 ns a code): sat_ok fell between 20 and -12 mV of margin at
  tt, 25 C and between 95 and 76 mV at ff, 125 C; at ss, -40 C the detectors carried 0.04 uA at
  54 mV of margin, where at ff, 125 C they carried 0.37 uA at 76 mV. With the first detectors
  (L = 0.13 um against the core devices' 0.2 um) a code with 29 mV of margin passed at ss, -40 C.
- Cause: the detectors trip on a current, and a weak-inversion current at a fixed distance below
  threshold grows about thirty-fold from cold-slow to hot-fast, while the reference current
  (bias_beta units) moves little. The shorter detectors also carried their own threshold shift
  (+51 mV at ss, -40 C, +10 mV at ff, 125 C, against L = 0.2 um).
- Fix: detectors of the core devices' length (6u/0.2u), so that only the weak-inversion slope
  differs, and a weak-inversion sink on the detector diode (NMOS 14u/0.13u on vbn) that draws
  0.01 uA at ss, -40 C, 0.5 uA at tt and 1.5 uA at ff, 125 C, so the trip current rises with the
  detectors' own current; the reference is set for ~30 mV at tt. Before it, tt at -40 C
  calibrated one code into triode (sat_margin -1.8 mV, vco bench at tt -40 C, 02:00, folder since rerun) and tt at
  125 C ran a 0.12 V swing (vco bench at tt 125 C, 02:00).
- Runs: build/runs/vco_dev/st9_tt, st9_ff, st9_ss (staircases, 2026-12-21 01:29-01:34).
