<!-- the verdict of the comparison of ring3 and csring3, which python -m sesringsizer rival copies in under its Verdict heading -->
At 1.2 V and tt, csring3 draws less current than ring3 at the same f0 and KVCO. Its extracted ring runs at 638.2 MHz and 2047 MHz/V on 27.0 uA at mid input in its whole sign-off run, while ring3 draws 43.65 uA at the input where it runs at the same 638.2 MHz in the supply study, which is 1.62 times the current of csring3. At its own mid input ring3 runs at 629.6 MHz on 42.9 uA. Over the tune bench's seven inputs, 50 mV apart, on which its whole sign-off run fits the tuning curve, csring3 meets every row of the specification but one. Its aggressor error of up to 1.91 mV misses the specification's 1 mV, because its supply pushing ratio is 5.6 to 5.7 times ring3's at mid input and 9.5 to 9.9 times ring3's at vin_hi (Sizing, Supply sensitivity and the aggressor row). Its deviation of 4.70 % over those seven inputs meets the 5 % row with less room than ring3's 1.68 %, but a finer sweep at tt puts it over the row. Over the 31 inputs of make sweep, 10 mV apart, the extracted csring3 deviates from its best-fit line by 5.77 % and ring3 by 2.20 %, within the row (both runs of 2026-12-25 at commit adb609f).

The paper "High-Speed and Energy-Efficient Ring-Oscillator for Analog-to-Digital Conversion" (section IV) reports that at the same f0 and KVCO the conventional ring at 1 V draws nearly twice the power of the two-device ring at 0.7 V. That claim does not hold here. Against csring3 at 1.2 V (32.43 uW), ring3 at the same f0 draws 37.26 uW at 1.0 V and 30.57 uW at 0.9 V, so csring3 draws 0.87 and 1.06 times the power of ring3. At 0.9 V ring3 no longer covers its span. It stops at vin_hi, both kicked and from the supply ramp, because its self-start boundary there (a ratio of 7.34) lies above its own ratio of 5.60. Of the three supplies, 1.0 V is the lowest at which ring3 runs and starts over its whole span, and there csring3 at 1.2 V draws less power than ring3. At 1.0 V and vin_hi the PH0 swing of ring3 is 0.55 VDD, under the swing row, which the specification holds over its operating range of 1.14 V to 1.26 V only. The power of ring3 falls by less than its supply, because each cell carries static current while its input is low (the same paper, section III.B), and at 0.9 V ring3 still draws 1.26 times the current of csring3 at 1.2 V.

The paper's other observation holds. csring3 slows as its supply falls (638.2, 480.8 and 392.0 MHz at mid input at 1.2, 1.0 and 0.9 V), while ring3 stays near its 1.2 V frequency (629.6, 660.2 and 675.2 MHz). Only ring3 keeps the specification's f0 and KVCO at a lower supply, and only down to 1.0 V.

csring3's swing reads above 1 VDD at vin_hi at every supply and at mid input at 1.0 V and 0.9 V (1.101 VDD at 0.9 V and vin_hi). In the supply study of the earlier candidate the waveforms showed its phases overshooting both rails by a few tens of mV. The waveforms of this study were not inspected.
