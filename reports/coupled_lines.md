# Coupled RC lines against the Miller-factor model

The planned wire model replaces the two neighbours of a victim line by ground capacitance. Every pi section of the victim carries Cg + 2 k Cc to ground, where the Miller factor k is 0 when the neighbours switch with the victim, 1 when they are held and 2 when they switch against it. The model must agree with a direct coupled run within 5 % in 50 % delay. This report checks the claim that the model is too slow by about 15 % (line dominated) and 24 % (driver dominated) when the neighbours are held and Cc = Cg, because the held neighbours are pulled along through their own resistance and do not act as ideal grounds.

These are ideal RC lines with ideal sources and resistive drivers. They are not the kit's wires, and no transistor model is used.

## Circuit

Three equal lines are placed side by side. Each line has total resistance R and total ground capacitance Cg, split into N pi sections, and the victim is coupled to each neighbour by Cc per unit length, split the same way. Every line is driven through its own driver resistance Rd. The victim source is a 0 to 1 V ramp of 0.1 ps. The neighbour source ramps to 1 − k, so the held neighbours sit at 0 V behind Rd. There is no receiver capacitance at the far end.

The decoupled line is a single ladder with the same R, Rd and N, whose sections carry Cg + 2 k Cc.

| parameter | value |
|---|---|
| R | 1 kΩ |
| Cg | 10 fF |
| RC (R × Cg) | 10 ps |
| Cc | Cg, and 0.2 Cg for the held case |
| Rd | 0.01 R, R, 10 R, and 100 R for the held case |
| N | 16 and 64 |

Delay is taken from 50 % of the victim source to 50 % at the far end of the victim. The difference is (decoupled − coupled) / coupled, so a positive value means the model is slow.

## Run

```
ngspice -b decks/coupled_lines.sp
```

The deck holds both section counts and both models in one netlist. Its control block steps through every case with `alterparam` and `reset`, runs one transient per case and prints one row of the table below, so no deck is generated. The 16- and 64-section ladders are built from nested four-section subcircuits.

## Results

Delays are in units of RC.

| Rd / R | Cc / Cg | neighbours (k) | coupled, N = 16 | decoupled, N = 16 | difference | coupled, N = 64 | decoupled, N = 64 | difference |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 1 | in phase (0) | 0.386 | 0.386 | 0 % | 0.386 | 0.386 | 0 % |
| 0.01 | 1 | held (1) | 1.000 | 1.159 | +15.9 % | 1.000 | 1.159 | +15.8 % |
| 0.01 | 1 | against (2) | 2.011 | 1.931 | −3.9 % | 2.010 | 1.932 | −3.9 % |
| 0.01 | 0.2 | held (1) | 0.528 | 0.541 | +2.4 % | 0.528 | 0.541 | +2.4 % |
| 1 | 1 | in phase (0) | 1.089 | 1.089 | 0 % | 1.089 | 1.089 | 0 % |
| 1 | 1 | held (1) | 2.727 | 3.266 | +19.8 % | 2.727 | 3.266 | +19.8 % |
| 1 | 1 | against (2) | 5.856 | 5.443 | −7.1 % | 5.856 | 5.443 | −7.1 % |
| 1 | 0.2 | held (1) | 1.484 | 1.524 | +2.7 % | 1.484 | 1.524 | +2.7 % |
| 10 | 1 | in phase (0) | 7.329 | 7.329 | 0 % | 7.329 | 7.329 | 0 % |
| 10 | 1 | held (1) | 17.856 | 21.987 | +23.1 % | 17.856 | 21.987 | +23.1 % |
| 10 | 1 | against (2) | 40.666 | 36.646 | −9.9 % | 40.666 | 36.645 | −9.9 % |
| 10 | 0.2 | held (1) | 9.964 | 10.261 | +3.0 % | 9.963 | 10.261 | +3.0 % |
| 100 | 1 | held (1) | 169.137 | 209.138 | +23.6 % | 169.137 | 209.137 | +23.6 % |

In units of Rd × Cg, the held case at Rd = 100 R gives 1.69 coupled and 2.09 decoupled.

## Conclusion

The claim holds. With held neighbours and Cc = Cg the decoupled model is slow by 15.8 % on a line-dominated net (1.00 RC coupled against 1.16 RC decoupled) and by 23.1 % at Rd = 10 R, rising to 23.6 % at Rd = 100 R, where the delays approach the claimed 1.68 and 2.08 Rd × Cg. Both gaps are three to five times the 5 % bound. Going from 16 to 64 sections changes no delay by more than 0.001 RC, so the gap comes from the model and not from the discretisation. The in-phase case agrees exactly, because no current flows through Cc. The out-of-phase case also fails the bound once the driver matters (−7.1 % at Rd = R and −9.9 % at Rd = 10 R), and there the model is fast, which is the unsafe direction for setup. With Cc = 0.2 Cg the held case stays within 2.4 % to 3.0 %, so a small coupling hides the gap.
