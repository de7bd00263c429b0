# vco: the 4.0 GHz bank 1.40 % below the rate at the passives crossing

- Seen: with ss transistors and bcs resistors and capacitors (125 C, 1.14 V) the 4.0 GHz bank at
  coarse 31 ran 1.40 % below the rate at the kept tail code 9. Rows cover_hi and cover_lo ask for
  1.5 %. The whole loop deck with injection off read 1.28 to 1.42 % at tail codes 8 to 14. No
  bench had shown it, because the vco bench ran the three corners at -40 and 125 C only, never the
  crossings. It also loaded each tank node with 52 fF against the loop's 45 fF, so it read the
  tank about 0.8 % low and flattered every bottom side.
- Cause: the low mode's range sat high against the spread of the passives. The bank spans about
  9.3 % of the low mode, and its centre moves about 5.6 % between the two passives crossings. At
  the bcs crossing 7.8 % of the span lay above the rate and 1.4 % below. The worst top side
  (2.68 %, ff transistors with wcs passives) and the worst bottom side (1.40 %) put the low mode's
  centre about 0.64 % too high.
- Fix: the coupling capacitors Cc1 and Cc2 grow from 7.87 to 8.4 um square (+14 %). They load
  only the low mode, where a1 runs with a2 and b1 with b2. The low mode moves down about 0.6 % at
  every code (0.62 % in AC), and the high mode moves by 0.02 % at most. The vco bench now loads
  each tank node with the loop's 45 fF. Bench vco_cross (`benches/vco.py --crossings`, rows
  cover_hi_cross and cover_lo_cross) reads coverage at the crossings with the real input stages on
  the tanks. In AC that deck resonates within 0.007 % of the loop's tank level, where the fixed
  45 fF reads up to 0.15 % high when cold.
- Side effect: a larger Cc lifts the high mode's swing by about 0.13 %. That takes the thin
  saturation margin at tt -40 C (high mode, coarse 0) from 1.11 to 0.45 mV. Cc of 8.2, 8.3 and
  8.5 um gave 0.70, 0.58 and 0.33 mV. The row still holds there, and it stays listed as
  vco_sat_margin_cold.

| coverage, % (top / bottom) | 4.0 GHz, Cc 7.87 um | 4.0 GHz, Cc 8.4 um | 6.0 GHz, Cc 8.4 um |
|---|---|---|---|
| ss transistors, bcs passives, 125 C, 1.14 V | 7.83 / 1.40 | 7.08 / 1.98 | 8.17 / 2.04 |
| ff transistors, wcs passives, -40 C, 1.26 V | 2.68 / 7.47 | 1.89 / 8.05 | 3.65 / 7.67 |
| ff, bcs passives, 125 C, 1.14 V | 6.36 / 2.55 | 5.52 / 3.16 | 6.28 / 3.37 |

- Runs, 2026-12-23:
  - The "before" column is the loop's tank level (benches/levels/tank.sp with the input stages,
    reference running, injection off) on f4240f0.
  - The two "after" columns are bench vco_cross at ss and ff (`signoff sim`, and the same figures
    in CI 7698bd6). The same crossings on the tank level read every side within 0.005 % of them.
  - `benches/vco.py --corner C --temp T` at tt, ss and ff, -40 and 125 C, three ways: 52 fF with
    Cc 7.87 um, 45 fF with Cc 8.4 um, and (tt -40 C only) 45 fF with Cc 7.87 um. Also
    `--modes hi` at tt -40 C with Cc 8.2, 8.3 and 8.5 um.
  - AC resonances of the tank level against the vco deck, with 45 fF and with the input stages.
