# Bias: where the block's supply current goes

The loop bench's power table gives the bias block 2.43, 0.97 and 6.30 mW at tt, slow and fast (1.35, 0.57 and 3.33 mA), while its comments spoke of about 0.7 mA. We split it with scratch runs of the block and of the start-up bench's circuit, and with one run of the loop bench at tt.

## The block alone

An operating point of the bias block with `en` high and `vcm` unloaded, under the corners' own headers from signoff (tt 27 °C, slow ss 1.71 V 125 °C with high R and C, fast ff 1.89 V −40 °C with low R and C):

| Corner | Block (mA) | vcm output stage idle (mA) | Follower string and its reference (mA) | Everything else (mA) |
|---|---|---|---|---|
| tt | 0.716 | 0.499 | 0.075 | 0.142 |
| slow | 0.566 | 0.385 | 0.063 | 0.118 |
| fast | 1.104 | 0.837 | 0.094 | 0.172 |

At ss, 1.71 V and −40 °C (high R and C) the same operating point gives 0.240 mA, because the follower string's source (`xmc_src`) leaves saturation and passes 5.6 µA of its 40 µA, and the idle current falls to 0.074 mA. The start-up bench at slow and −40 °C still gave 0 reversed starts on this block.

Seven tenths of the block is the idle current of the `vcm` push-pull stage (`xmo_n` and `xmo_p`, 12 times the string's replicas). It sets the follower's output resistance, about 50 Ω at tt (`benches/blocks/bias_tb.sp` gives 20 mV at 0.4 mA out). The rest is the reference, the mirrors and the two dividers.

## With the oscillator running

The start-up bench's circuit (oscillator section, clock buffers, receivers and the divider's first stage, extracted core) with a 0 V source in the bias block's supply and another between `vcm` and the coils' centre taps, band 8, vctrl at vdd/2, kicked at 1.2 ns and averaged over the last 20 ns of a 400 ns run:

| Corner | Block (mA) | From `vcm` into the tanks (mA) | Core (mA) | Tank swing, single-ended peak to peak (V) |
|---|---|---|---|---|
| tt, 27 °C | 0.617 | −0.185 | 4.25 | 0.68 |
| slow, 125 °C | 0.522 | −0.081 | 3.50 | 0.46 |
| fast, −40 °C | 1.287 | +0.291 | 4.73 | 0.91 |

At fast, 250 ns runs at band 0 and band 15 gave 1.366 and 1.184 mA, with 0.409 and 0.131 mA from `vcm`. The tanks' common-mode current is the difference between the pmos and the nmos stacks' mean currents, which the follower supplies or sinks. In this circuit it stays under 0.41 mA in either direction.

With the core enabled and not oscillating (the operating point at fast with `en_osc` high), the nmos stacks draw 6.45 mA more than the pmos stacks, and the block draws 6.77 mA.

## In the loop bench

The loop bench at tt on this tree (`LOOP_WORKERS=2 signoff sim signoff/vigiq.toml loop --corner tt`) locked at band 2 with vctrl preset at 0.806 V. In its transistor cycles the bias block drew 1.29 mA, steady within 0.03 mA from 8 ns to the end at 90 ns, the oscillator 3.68 mA, and `vcm` sat at 0.977 V against 1.018 V unloaded. On the block bench's load line (`benches/blocks/bias_tb.sp`, 30 mV at 0.6 mA) that drop means the tanks draw about 0.8 mA from `vcm`, so at this lock point the nmos stacks pass about 0.8 mA more than the pmos stacks. The start-up circuit at band 8 and vctrl at vdd/2 had the opposite sign. The same run met its rows (power 29.00 mW against 36, of which the bias block 2.32 mW, lock 0.139 ps, loop_count and loop_correction 0, model_agreement 5.7 %). The common-mode current depends on the band and the tuning point, and in the loop bench it accounts for the difference between the block's 0.72 mA and the 1.29 mA there.

## What is left

The common-mode current is set by the core, whose pmos and nmos stacks do not pass equal mean currents at every lock point, and the follower has to supply it. The loop bench at fast was not run, so the datasheet's 3.33 mA there is not split, but with 1.10 mA for the block itself it points to about 2 mA of common-mode current. Reducing it is a matter of the core's stack balance, which we did not change.

The block's own current is mostly the follower's idle current, which holds `vcm` for the rows that depend on it (I/Q, start-up and jitter). We left it as it is, since a smaller idle current raises the follower's output resistance and moves `vcm` further under the common-mode current above, and the qvco and model benches that would judge that were not run.
