# vco: first triode detector raised the tail current

- Seen: amplitude 0.92 V differential, margins -0.28 V, tail gate 20 mV above vbn.
- Cause: the first detector (NMOS from the tail gate to bk, gate on the NMOS gate) is symmetric:
  whenever bk sat above the 0.3 V tail gate and the gate was high, it conducted from bk into the
  tail gate, so more swing meant more tail current.
- Fix: each detector drains into a diode at the far rail (PMOS detector into an NMOS diode, NMOS
  detector into a PMOS diode, mirrored), so its current only ever leaves the tail diode's feed.
- Run: dev transient deck, high mode, coarse 15, fine 32, tt, 25 C (build/runs/vco_dev, not kept).
