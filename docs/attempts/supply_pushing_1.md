# supply_pushing, attempt 1: the V-to-I's fixed reference from a bandgap

Row: `supply_pushing` (the project's own row, design review L2): `tune.kvdd_ratio_pct`, the
frequency change per volt of VDD at the band and VCTRL of 750 MHz as a share of Kvco there, at
most 50 % at every corner.

What was tried: VF of the V-to-I, which sets the base current and the band unit, was 2/3 of VDD
from a resistor divider. It now comes from `vref`, a Banba bandgap on the kit's vertical pnp and
res_high_po (0.82 V, ±0.9 % over the process models, 1.71..1.89 V and −40..125 °C; 40 mV/V of
supply sensitivity), so base and band currents go as VBG/R. The ring's PMOS sources went from
l = 0.5 to l = 0.75 (channel-length modulation from about 19 to 10 %/V).

What it gave (tune bench, schematic, `signoff sim signoff/alaquad.toml tune --corner C`,
2026-12-20, on the V-to-I, vref and ring of commit d9f2ac2):

| corner | kvdd (MHz/V) | Kvco at 750 MHz (MHz/V) | kvdd_ratio_pct |
|---|---|---|---|
| tt | 186.6 | 159.6 | 117.0 |
| ss | 239.8 | 89.8 | 267.2 |
| ff | 169.7 | 236.8 | 71.6 |

The first loop's VF (2/3 VDD) gave about 330 MHz/V at tt (design review L2), so the bandgap
took away a little under half of the pushing. What remains: the ring's PMOS sources are
VDD-referred and their Vsd follows VDD while the reference's does not (channel-length
modulation, about 1 % of frequency per 100 mV), the native followers' drains follow VDD, and the
bandgap's own 40 mV/V (about 0.5 % per 100 mV).
