# DC continuation of the code sweep

We tried to replace the dc bench's 256-window transient with a DC continuation. One index voltage is swept by `.dc` in unit steps, and each bit source is a B-source table of that voltage, so the bit sources still feed the kit input buffers and the DAC sees real logic levels. Each code is held for two sweep points and read at its plateau, where every bit is at its rail. The step between two codes is taken directly, with no intermediate bit levels.

## What failed first

With the sign-off run's ngspice setup (`ngbehavior=hsa`, HSPICE compatibility), `.dc` solves a full operating point at every point instead of starting from the last solution. A point where no bit moves then costs the same dynamic gmin stepping as the first operating point, about 600 iterations on the schematic. This, and not the logic that flips within one solve, is why the first plain `.dc` of the bit sources fell back to gmin stepping at every code (dc-sweep-convergence.md).

Unsetting `ngbehavior` and sourcing a command script (a file whose first line is `*ng_script`) makes ngspice read its compatibility flags again. The sweep then continues from the last point, and a point where no bit moves takes two iterations. The first point of a `.dc` and the two after it were still solved as full operating points in every run.

## Results

Schematic array, trim code of the search (13 at tt, 9 at ss_cold), no mismatch, ngspice run by hand on the deck that `signoff sim` wrote, one thread, 2026-12-26. A fallback is a sweep point that ngspice solved as a full operating point because Newton did not converge from the last point within 50 iterations.

| Path | Corner | Sweep points | Fallbacks | Iterations | CPU of the sweep | Worst from the operating points | INL ioutp / ioutn |
|---|---|---|---|---|---|---|---|
| natural order, one point a code | tt | 256 | 51 | 57,801 | 282 s | not read | not read |
| Gray order, one point a code | tt | 256 | 29 | 40,401 | 206 s | not read | not read |
| Gray order, two points a code | tt | 512 | 41 | 57,069 | 278 s | 0.0002 LSB | 0.0001 / 0.0001 LSB |
| Gray order, two points a code | ss_cold | 512 | 6 | 18,676 | 79 s | 0.0002 LSB | 0.0002 / 0.0002 LSB |

The committed transient took 18,865 iterations and 99 s at tt in the same setup.

The plateaus agree with independent operating points at all 18 reference codes (0 to 5, 12, 13, 127, 128, 200, 240 to 242, 248, 250, 254, 255) to 0.0002 LSB at both corners, so the continuation stays on the right branch of the cross-coupled NOR drivers. The schematic DAC without mismatch is linear to 0.0002 LSB, which shows that the transient's INL of 0.004 LSB (tt) and 0.013 LSB (ss_cold) on the schematic is reading error.

At tt the fallbacks gather where IOUTP is high. Run by quarters of the Gray path, codes 0 to 63 had 1, codes 64 to 127 had 6, codes 128 to 191 had 7 and codes 192 to 255 had 21. Toggling bit 4 at code 208 fell back on 5 of 11 steps, while bits 0, 2 and 3 fell back at most once in 11. We also tried:

- Intermediate bit levels between the codes (2 to 20 points a step, linear or dwelling near the middle). Over the Gray sweep at tt two levels (0.4 and 0.6 of the supply) raised the fallbacks from 29 to 41, and on a single step of bit 0 three of the ten profiles fell back.
- `gmin=1e-10` and `1e-11`. They removed the fallbacks of the bit-4 test, but the whole Gray sweep at tt still had 49. Note that `gmin=1e-10` lowers the full scale by 0.026 LSB in the operating points.
- `rshunt=1e9`. More fallbacks.
- Three points a code. More fallbacks than two.

## Decision

Not adopted. The continuation reads better than the transient, but at tt it costs 2.8 times the transient's CPU, and its cost depends on how many steps fall back, 38 of 255 at tt against 3 at ss_cold. It was not run on the extracted array or with mismatch, because the tt cost on the schematic already ruled it out.
