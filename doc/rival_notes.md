<!-- the verdict of the comparison of ring3 and csring3, which python -m sesringsizer rival copies in under its Verdict heading -->
At 1.2 V and tt, csring3 draws less current than ring3 at the same f0 and KVCO. Its extracted ring runs at 658.8 MHz and 2100 MHz/V on 31.9 uA at mid input in its whole sign-off run, while ring3 draws 44.65 uA at the input where it runs at the same 658.8 MHz in the supply study, which is 1.40 times the current of csring3. At its own mid input ring3 runs at 625.1 MHz on 41.8 uA. csring3 pays for the lower current in the rows that it misses. Its deviation of 5.04 % and its aggressor error of up to 1.93 mV miss the specification's 5 % and 1 mV, and its supply pushing ratio at mid input is 5.5 to 5.8 times ring3's.

The paper "High-Speed and Energy-Efficient Ring-Oscillator for Analog-to-Digital Conversion" (section IV) reports that at the same f0 and KVCO the conventional ring at 1 V draws nearly twice the power of the two-device ring at 0.7 V. That claim does not hold here. Against csring3 at 1.2 V (38.29 uW), ring3 at the same f0 draws 38.41 uW at 1.0 V and 31.71 uW at 0.9 V, so csring3 draws 1.00 and 1.21 times the power of ring3. At 0.9 V ring3 no longer covers its span. It stops at vin_hi, both kicked and from the supply ramp, because its self-start boundary there (a ratio of 7.38) lies above its own ratio of 6.03. Of the three supplies, 1.0 V is the lowest at which ring3 runs and starts over its whole span, and there the two rings draw the same power. The power of ring3 falls by less than its supply, because each cell carries static current while its input is low (the same paper, section III.B), and at 0.9 V ring3 still draws 1.10 times the current of csring3 at 1.2 V.

The paper's other observation holds. csring3 slows as its supply falls (658.8, 497.0 and 401.5 MHz at mid input at 1.2, 1.0 and 0.9 V), while ring3 stays near its 1.2 V frequency (625.1, 653.6 and 665.4 MHz). Only ring3 keeps the specification's f0 and KVCO at a lower supply, and only down to 1.0 V.

csring3's swing reads above 1 VDD at 1.0 V and 0.9 V because its phases overshoot both rails by a few tens of mV (PH0 from -13 mV to 969 mV over the last half of the kicked run at 0.9 V and vin_hi). This was seen in the waveforms of the supply study and was not investigated further.
