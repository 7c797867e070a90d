Front end with an output follower and a passive shaper
======================================================

The CSA's open-loop gain is set by the pole-zero network on its output (57.8 dB at 1 kHz at tt), and the
shaper integrates on its amplifier's bandwidth and its feedback resistor's own capacitance, so the
charge gain and the peaking time move with corner and temperature. A front end with an nfet source
follower between the CSA and the network, and a shaper with both poles passive, was built and run
block by block (schematic), but it is not in the channel.

What was built
  The CSA gained cascodes on its input device and its load, which raised its open-loop gain to 76.1 to
  77.5 dB at 1 kHz at every corner and temperature with a loop share of 0.983 to 0.987, moving by at
  most 0.13% over temperature (``drift_csa`` deck), with phase margins of 72 to 75 degrees at 0 pF and
  85 to 88 degrees at 100 pF (``pm``). A native nfet follower (nfet_05v0_nvt, 20 uA, gain 0.85 and flat
  within 0.5% from -40 to 125 C) drove the network, and a one-finger replica from the CSA input gave the
  leakage loop its reference. The shaper took a 23 pF Cz, Rpz matched to the CSA's decay, a 1.5 MOhm
  feedback in eight segments across 0.58 pF, and a pfet-input amplifier. A servo transconductor of long
  devices (a self-cascoded W=16 L=20 pfet pair and three-segment W=12 L=20 nfet mirrors) kept its offset
  within 0.25 mV at 3 sigma from 27 C to -40 C and to 125 C over 40 mismatch samples at tt and ff_hot
  (0.50 mV of offset sd at 27 C), against up to 0.9 mV of change in the servo that the channel keeps.

Why it does not fit yet
  The follower lowers the network's DC level to 0.40 V at ss_cold and 1.23 V at ff_hot, because the CSA
  input itself spans 0.65 to 1.41 V over corners, so the servo must drive 0.38 to 1.15 V and every
  amplifier on the baseline path must accept that common mode. The servo transconductor above tops out
  near 0.95 V at ff_hot, where the shaper then rails (0.018 mV/fC in ``pulse``). The leakage loop's nfet
  input pairs do not work at 0.40 V. With the follower, the CSA's decay shortened from 1.13 to 1.02
  Rf.Cf, so Rpz had to come down by 13% to keep the tail 10 us after 200 fC under 0.1 fC at tt. The
  shaper's amplifier, at a noise gain near 42, needs about 200 MHz of gain-bandwidth to move the peak by
  0.5% or less, and with 20 to 27 MHz it lowers the peak by about 2.5% and stretches the peaking to 1.41
  us at tt and 1.65 us at ss_cold with the follower in place.

  A second servo, a Miller integrator behind the same long-device pair, covered 0.38 to 1.25 V and
  kept the offset's change within 0.32 mV at 3 sigma over 40 samples at tt and ff_hot. Its integrating
  node is the Miller node, which the shooting's ``.ic`` on ``servo`` alone leaves railed, so ``func`` at
  tt found no steady state of the 3.5 fC train, and ENC at ff_hot read 2617 e with it.

  The channel therefore keeps the present CSA and shaper amplifier. Their resistors above 1 MOhm are now
  drawn as eight segments and Rpz is 1.05 MOhm for the CSA's measured decay. The follower, the passive integrating pole
  and the flat-offset servo wait for a servo and leakage-loop pairs that cover 0.38 to 1.25 V, listed in
  ``signoff/pending``.
