# vco: tail current 63 % of its mirror ratio

- Seen: tail of 704u/0.5u (16u fingers) on a vbn diode of 32u/0.5u (one finger) at 50 uA carried
  1.38 mA per core instead of 2.2 mA; an isolated mirror check gave the same 63 %.
- Cause: the reference was one 32u finger, the tail 16u fingers: the kit's stress / diffusion
  terms follow the finger geometry, and deep in weak inversion they moved the current by a third.
- Fix: the vbn reference in bias_beta and the tail diode in vco_core use the tail's finger (16u/0.5u).
  A matched 16u-finger mirror gives 90 % at 0.185 V of tail Vds (the rest is Vds).
- Run: dev mirror deck (op), tt, 25 C (build/runs/vco_dev, not kept).
