# bias_beta: reference at 9 uA instead of 50 uA

- Seen: the first bias_beta gave 9.3 uA in every branch and left the start-up node at 0.44 V.
- Cause: the K-times NMOS of the beta multiplier drained into a node of its own (n2) instead of the
  PMOS diode p, so the loop never closed; the core also sat in weak inversion (n1 = 0.29 V), too low
  to hold the start-up sensor off.
- Fix: M2 drains into p; core moved to strong inversion (M1 2u/1u, K = 4, R = 3.4 kohm): 50.5 uA,
  n1 = 0.64 V, start-up node at 3 mV.
- Run: dev op deck of bias_beta, tt, 25 C (build/runs/vco_dev, not kept).
