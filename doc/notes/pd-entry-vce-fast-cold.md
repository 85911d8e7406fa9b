# Middle-pair Vce when the macro powers down, fast and cold

The `vce_max_cold` row (at most 1.5 V, fast corner, -40 C, wake testbench) is missed. The largest value is on a middle pair about 0.3 ns after PD rises. The hold switches pull every follower output, and so every CML1 base, about 0.5 V up within 0.3 ns while the CML1 tails still carry current, so both CML1 outputs dip and take the middle pair's emitter node down to about 0.9 V while its collector already sits near VCC.

| Netlist of the core | Largest Vce | Run |
|---|---|---|
| Schematic with the wire estimates, before the drawn core | 1.504 V | `signoff sim signoff/quadclk.toml wake --corner fast --samples 0` on a copy of the project before the drawn core |
| Schematic without the wire estimates | 1.550 V | `signoff sim signoff/quadclk.toml wake --corner fast --samples 0 --schematic` |
| Extracted core | 1.570 V | `signoff sim signoff/quadclk.toml wake --corner fast --samples 0` |

The drawn core moves the peak by 0.07 V, and the row was already missed before it. A fix belongs to the power-down sequence (for example a slower pull-up by the hold switches, or HOLDB falling after the tails are off), which is not part of the layout, so the row stays open.
