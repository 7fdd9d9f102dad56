# StrongARM comparator: latch pair dominated the offset

## What failed

With the input pair at 48 um2 each, which alone gives about 1.5 mV pair sigma, ten tt
mismatch samples gave offsets from -10.5 mV to +10 mV, and two samples lay outside the
+-12 mV offset ramp. The target is 2 mV sigma.

## Cause

We shifted each device's gate by 5 mV in turn and measured the input-referred offset. The
input pair moved it by 5 mV, the latch PMOS (regular Vt, W=4 L=0.5) by 5.5 mV, and the latch
NMOS and the reset switches by less than 0.5 mV. The latch PMOS sources sit on the pair
drains with their body at VDD, so the body effect raised their threshold. They conducted only
after the pair drains had charged up to the tail and the pair had entered triode. By then
the drain difference built up in the first nanosecond (about 200 mV for a 20 mV input) had collapsed to a few mV.

## Fix

- The latch PMOS is now pfet_01v8_lvt, W=8 L=1, so it turns on while the pair is still
  saturated.
- The tail switch is W=1 L=0.5. It limits the evaluation current, so the pair runs at a
  higher gm/Id and the drains integrate longer.
- The input pair grew to W=32 L=2 (four fingers).

The latch PMOS sensitivity fell to about 0.1 (at L=0.5), and ten tt samples now give an
offset from -3.5 mV to +1.5 mV (sigma 1.6 mV). The decision delay rose from 2.5 ns to 4.4 ns at
tt and 6.3 ns at ss_cold, which the 100 ns read window covers easily.
