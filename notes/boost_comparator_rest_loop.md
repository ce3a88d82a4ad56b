# Boost path: the release comparator closed a second loop at rest

## Symptom

With BOOST_EN high, slow devices, 0 C and 1.32 V, 0.1 mA and 100 pF, some mismatch samples of the drawn core did
not settle. Once the release comparator read FBIN, so that the stability bench's probe broke it together with the
amplifier, the bench read 0.53 deg at worst over 30 samples (10 of 60 values under 45 deg at 1.14 and 1.32 V), and
over 100 samples at 1.32 V 30 values were under 45 deg, the lowest -0.54 deg (sample 54). The nominal margin there
was 57.65 deg against 75.78 deg at 1.14 V. In the ring bench samples 54 and 81 still swung 6.07 and 1.24 mV peak to
peak from 150 to 200 us after a 0.1 mA kick, sample 54 at 0.97 MHz with no decay after 60 us (signoff sim and the
ring deck, core extracted). The earlier stability benches had the comparator on FB and the probe between FB and
FBIN, so they measured the amplifier's loop with the comparator's loop still closed.

## Cause

The comparator's output copy XNo, one 1 um finger mirroring a 0.5 um diode with its drain near VIN, carried more
than twice the diode's current: 19 % more at tt, 33 % at ss, 0 C, 1.32 V and 8.5 % at ff, 100 C (core's schematic,
nominal), from the narrow-width effect and barrier lowering together. The design's idle margin between the copy and
its two-unit load was about 30 %. The output idled 0.12 to 0.36 V below VIN, the release switch conducted up to
22 nA at rest, and 1.4 mV more at FB took it to a tenth of its 3 uA (ss, 0 C, 1.32 V). With mismatch the
comparator rested in its linear region, with gain into GATE and a pole that the Miller capacitor does not
compensate.

## Tried

The trip offset below is the offset added at the comparator's input, with GATE held at its regulating level, at
which the release switch carries 0.3 uA (DC runs of the core's schematic in a study deck outside the project's
benches, nominal unless samples are named; the rest figures in Cause and Fix come from the same deck).

- A cascode on the 1 um copy, gate on VOUT: 5.6 to 16.3 mV, lowest at ss, 0 C.
- Two 0.5 um copy fingers without a cascode: 0.6 mV at ff, 0 C, 1.32 V. The width error changes sign with the
  process, and barrier lowering was left.
- Both, the 1 um load still against two 0.5 um tail fingers: 2.5 mV at ff, 0 C.
- Larger mirror devices (1 um by 20 um, 2 um by 10 um) to cut their mismatch, the largest term (with only the
  mirror's devices mismatched the trip offset spread over 10.7 to 22.1 mV in 30 samples at ss, 0 C, 1.32 V,
  against 14.2 to 17.5 mV with only the input pair's): the release from 5 to 0.1 mA rose to 107 to 118 mV at
  fast_hot.
- A two-stage comparator, a mirror-loaded first stage and a 0.13 um common-source second stage: its output sat at
  VIN at rest in every sample, with 6.9 mV of trip offset at worst over 30 samples, and the release was 55 to
  75 mV on the schematic. On the extracted core the pull-up switched fully on and off while the load fell, VOUT
  chattered and the release reached 103 to 130 mV; its first stage's output also floated with BOOST_EN low, and
  VOUT fell to 0.79 V when BOOST_EN rose.
- The cut taken below with a 0.13 um cascode: 12.8 to 21.5 mV nominal and 3.7 mV at worst over 30 samples, but a
  release of 97.2 mV at fast_hot on the extracted core.

## Fix

The copy is two fingers of the diode's width under a 1 um by 1 um cascode whose gate is VOUT, which holds their
drains at 0.57 to 0.73 V instead of VIN, and the tail is one 1 um finger like the load. The trip offset is 10.9 to
18.5 mV nominal (ff, 0 C lowest) and 2.1 mV at worst over 30 samples (ff, 0 C, 1.32 V, sample 24), where the switch
carries 0.5 nA at rest. The boost_trip bench, which takes the offset where the output crosses VIN / 2, reads 11.56
to 20.80 mV nominal and 2.76 mV at worst over 30 samples at seven corners in `make boost-rest` (doc/boost_rest.md),
where the phase margin over 100 samples at slow_cold is 75.16 to 76.49 deg and ring_rest at most 0.0001 mV. The
comparator reads FBIN, so the stability benches break both readers of FB. In the whole run with the core extracted
phase_margin_mismatch reads 75.26 to 76.31 deg, ring_rest 0 to 0.0001 mV, the loop gain at 100 Hz with BOOST_EN high
61.2 dB at fast_hot against 66.0 dB with it low (31 dB before), and load_release 70.9 to 89.0 mV. At ff, 100 C the
switch leaks up to 17 nA at rest (VOUT 0.7 mV lower, worst of 30 samples, schematic).

## Open

A trip offset of at least 10 mV at FB in every sample is not reached: the mirror's mismatch sets the spread, and
a mirror large enough to narrow it slows the release past its 100 mV row. It stands in signoff/pending.
