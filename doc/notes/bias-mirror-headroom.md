# Bias mirror headroom and the Vce rows

The Vce and Vbc figures of the `quad` and `wake` testbenches read every HBT group of the core, the middle pairs and the output pairs, but not the two HBTs of the bias cell (the reference diode QR and the tail line's mirror Q2). Both are now in the reader and in the save lists of both decks. QR runs at its own base-emitter voltage; the figures with Q2 in were not rerun at slow_cold or fast, only `wake` at fast and 85 C (1.135 V) and at tt.

The bias cell's NMOS mirror (MN, with its cascode MC) has little drain-source voltage at slow_cold. The `bias_headroom` testbench lowers the supply from the corner's value until NB moves by 0.1% and by 1%.

| Corner | Mirror Vds | Vds where NB moves 0.1% | Headroom | Supply where NB moves 1% |
|---|---|---|---|---|
| slow_cold | 0.277 V | 0.193 V | 84 mV | 2.06 V |
| tt | 0.533 V | 0.432 V | 101 mV | 2.00 V |
| fast | 0.650 V | 0.531 V | 119 mV | 1.99 V |

Run: `signoff sim runs/servo.toml bias_headroom --corner slow_cold,tt,fast --samples 0 -j 1 --out build/runs/bias`, commit e78cd15, bias cell alone.
