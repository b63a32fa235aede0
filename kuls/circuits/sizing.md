# kuls_tscwls_x1 sizing (schematic, ngspice 45, kit models)

Bench: `kuls/char/bench.py` (the paper's bench: A 1 MHz 50 % 0..VDDL with 10 ns edges, 100 fF on X, VDD 1.2 V;
pass = duty 0.45..0.55, X settled within 10 % of each rail, exactly one rising and one falling X edge per period).
Sizes (um, w = total width of ng fingers), from `cells/kuls_tscwls_x1/kuls_tscwls_x1.py`:

| device | w/l (ng) | why |
|---|---|---|
| MI1P, MI1N | 3.0/0.13 (3) | sub-threshold input inverter: VINB must fall before VOB re-opens MC5 (else the mirror fights MC2 and X glitches) |
| MC1, MC2 | 1.0/0.13 | VDDL-gated pull-downs |
| MC6 | 2.0/0.13 (2) | wins against MC7 at low VDDL |
| MC3 : MC4 | 0.2 : 1.5 (2) /0.13 | mirror gain 7.5 charges VC quickly on the falling input |
| MC5 | 0.3/0.13 | series switch |
| MC7 | 0.15/1.0 | weak pull-up (full-swing gate drive): little contention with MC6 |
| MB1P / MB1N | 0.3/0.13, 0.15/1.0 | MB1N weak: VOB falls (MC5 on) only after VINB has fallen |
| MB2P / MB2N | 1.0/0.13, 0.74/0.13 | kit inv_1, P capped at one 1.0 um finger |

Lowest nominal VDDL passing (12.5 mV steps from 0.45 V down, first failure stops):

| corner | lowest VDDL | first failure |
|---|---|---|
| mos_tt 27 C, VDD 1.2 | 0.2625 V | 0.25 V: X glitch |
| mos_ss 27 C, VDD 1.2 | 0.325 V | 0.3125 V: duty 0.397 |
| mos_sf -25 C, VDD 1.32, VDDL x0.9 | 0.3875 V (0.349 V applied) | 0.375 V: X glitch |

At VDDL 0.4 V, mos_tt 27 C: delay 9.47 ns (rise 8.64, fall 10.30), duty 0.502, energy per transition 110.5 fJ
(VDD + VDDL, 500 ns window after each input edge, mean of both output edges; includes the 100 fF load),
static 0.81 nW (A high 1.42, A low 0.20; 20 us holds), EDP 1.05e-21 J s. mos_ss 27 C: 38.7 ns, 146 fJ, 0.23 nW;
mos_sf -25 C (VDDL 0.36, VDD 1.32): 77.3 ns, 866 fJ (contention), 0.31 nW.
A single device width changed by -20 % or +25 % (where the 0.15..1.0 um finger limits allow) or a long length
by -20 % still passes tt 0.325 V, ss 0.375 V,
sf 0.425 V; at sf 0.40 V MI1N -20 % or MC4 -20 % glitch (sf 0.4 V has 12.5 mV of margin only).

Reproduce:

    build/venv-hdl21/bin/python -m kuls.circuits.export kuls_tscwls_x1
    make sizing-bench     # the paper's bench on the schematic, mos_tt and mos_ss
    build/venv/bin/python -m kuls.char.bench --netlist cells/kuls_tscwls_x1/kuls_tscwls_x1.spice --vmin
