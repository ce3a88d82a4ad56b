# Boost path: its idle release switches lower the loop's DC gain at fast_hot

## Symptom

With BOOST_EN high the stability bench shows a loop gain at 100 Hz of 30 dB at fast_hot and 0.1 mA, against 66 dB
with it low; at tt and slow_cold the two agree within 5 dB (`signoff sim signoff/gulvo.toml stability --corner
tt,slow_cold,fast_hot --schematic`). Margins, accuracy and dropout are unchanged.

## Cause

The release comparator's output idles 130 mV below VIN at fast_hot (1.19 V against 1.32 V), so the release
switches, whose gates it drives, conduct in weak inversion and their current follows GATE: a conductance on the
amplifier's output node. The output sits that low because its NMOS copy, at 1.2 V of drain, carries 24 % more
than its diode at 0.16 V (drain-induced barrier lowering at ff, 100 C, even at L = 10 um), which uses up the
margin between the copy's idle current and its unit load.

## Tried

- Two inverters between the comparator's output and the switches' gates restored the gain exactly, but the
  operating point of the whole analog part then failed at slow_cold (dropout_whole at 0 C, phase_margin_whole at
  5 mA: "Transient op failed, timestep too small" after gmin and source stepping, and with .optran). It converged
  again only with a rail-driven pull-up of at most 3 uA and no replica fingers, which leaves the release at 102 to
  122 mV at fast_hot.
- A cascode on the copy, gate on VREF: 40.6 dB at fast_hot, and the comparator's output fell so slowly that the
  release returned to 131 to 147 mV.
- Two switches in series on each path: the release returned to 97 to 140 mV.
- A wider FB half (more idle margin): 36 and 40 dB with FB halves of 6.5 and 7.5 um, releases of 100 to 141 mV.

## Left as it is

The drawn design keeps the rail-driven 3 uA pull-up with no replica fingers and no inverters, the one cut with
which every operating point converged. In the whole run that the datasheet quotes (stability bench, core
extracted) the loop gain at 100 Hz with BOOST_EN high is 31.0 to 32.3 dB at fast_hot and 42.3 to 49.1 dB at
slow_cold, against 65.8 to 70.3 dB with BOOST_EN low; at tt it is 55.8 to 57.9 dB against 61.4 to 70.1 dB. The
slow_cold loss has not been traced to a device. The accuracy and dropout rows hold with it (0.8965 to 0.9003 V,
0.8964 V at dropout), and the loss is listed in the datasheet's known limitations.

## Later

The comparator was redrawn for the same cause at 0 C (notes/boost_comparator_rest_loop.md): its output copy became
two diode-width fingers under a cascode from VOUT. In the whole run with the core extracted the loop gain at 100 Hz
with BOOST_EN high is 61.2 dB at fast_hot and 70.3 dB at slow_cold, against 66.0 and 70.3 dB with it low.
