# Ditmo sizing tables

The gm/ID and delay tables the hand-written blocks are sized from.
All four CSVs are written by `make_tables.py` from ngspice runs (kit PSP103 OSDI models, sg13_lv
devices); each file opens with `#` lines naming the generator, corner, command and date.

| file | holds |
|---|---|
| gmid_nmos.csv, gmid_pmos.csv | W = 1 um, ng = 1, L = 0.13, 0.26, 0.5, 1.0 um; \|VDS\| = 0.6 V, source on bulk; \|VGS\| 0.2 to 1.2 V in 0.05 V steps: ID/W (uA/um), gm/ID (1/V), fT = gm/(2 pi Cgg) (GHz), Cgg and Cdd (fF/um). ID from the operating point; gm, Cgg, Cdd from a 10 MHz AC current at the gate (gm, Cgg) or drain (Cdd), so overlap and the drain junction are included. |
| delay_inv.csv | L = 0.13 um inverter, Wn/Wp = 0.5/1.0 um at scale 1, 2, 4, into 2, 5, 10, 20, 50 fF. Its input edge comes from a like inverter driven by a 30 ps (10-90 %) ramp. Rise, fall, mean delay 50 % to 50 % (ps); energy per transition (fJ) = the DUT's own supply energy over one cycle / 2 (load, self and short-circuit; not the input's charge). |
| delay_tspc.csv | Divide-by-2 of a 9-transistor TSPC D flop (Yuan-Svensson, positive edge; its last stage gives not-D, so qb feeds D directly) with an output inverter qb to q driving 2, 5, 10 fF. Scale 1: all NMOS 0.5 um, PMOS 1.0 um, L = 0.13 um, output inverter likewise; scale 2 doubles every width. Clock via an inverter of 1.0/2.0 um x scale from a min(30 ps, T/4) ramp. f_toggle_max: top of the contiguous dividing range (1 GHz grid from 2 GHz, bisected to 0.125 GHz), where dividing means q toggles at period 2T and swings to 0.1 and 0.9 vdd into the load, so a heavier load lowers it. Clock-to-q (rise, fall, mean, ps) at 2 GHz from the flop's clock pin. |

Note on the model's operating-point outputs: `@n.xm1.nsg13_lv_nmos[gm]`, `[cgg]`, `[cdd]` are
exposed, but its cgg and cdd are intrinsic only (overlap is reported apart as cgsol/cgdol, the
junction as cjd); at L = 0.13 um, VGS = 0.8 V the op cgg is 0.48 fF against 1.74 fF/um from AC.
The op gm matched the AC gm there (484 uS). The tables use the AC figures.

Regenerate (70 to 90 s on one core, run folders under build/runs/tables/):

    cd /work/main && python3 benches/tables/make_tables.py            # tt
    python3 benches/tables/make_tables.py --corner ss                 # ss or ff likewise

Only tt has been run.
