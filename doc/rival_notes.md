<!-- the verdict of the comparison of ring3 and csring3, which python -m sesringsizer rival copies in under its Verdict heading -->
No verdict is written yet, and only the recorded figures above are shown, none of them estimated or filled in. The verdict on which ring draws less current at the same f0 and KVCO, and on the half-power claim of the paper "High-Speed and Energy-Efficient Ring-Oscillator for Analog-to-Digital Conversion" (section IV), will be written here once csring3 has a recorded whole sign-off run.
