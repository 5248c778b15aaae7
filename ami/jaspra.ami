(jaspra
    (Description "Jaspra half-rate PAM4 receiver, 2 GBd: the CTLE's response measured on the transistors at one corner, eight slicers, the threshold DAC and the logic's clock recovery")
    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.0") (Description "IBIS-AMI version of this file"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True) (Description "Init returns every column through the CTLE"))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value True) (Description "GetWave returns the eye-node waveform and the data sampling instants"))
        (Max_Init_Aggressors (Usage Info) (Type Integer) (Value 2) (Description "the far-end (PRBS9) and near-end (PRBS11) neighbours, in that order"))
    )
    (Model_Specific
        (Corner (Usage In) (Type String) (List "typical" "slow" "slow_cold" "fast") (Default "typical") (Description "corner whose block measurements Corner_Data holds; Init refuses a file of another corner"))
        (Corner_Data (Usage In) (Type String) (Value "jaspra_typical.corner") (Description "corner file written by bench lane at that corner"))
        (PI_Code (Usage In) (Type Integer) (Range -1 -1 63) (Description "trained interpolator code of slice ck0; -1 with DAC_Code -1 lets the logic train"))
        (DAC_Code (Usage In) (Type Integer) (Range -1 -1 31) (Description "trained outer-threshold DAC code; -1 with PI_Code -1 lets the logic train"))
        (Trim_u0 (Usage In) (Type Integer) (Range 0 -31 31) (Description "trained trim of slicer u0, signed"))
        (Trim_m0 (Usage In) (Type Integer) (Range 0 -31 31) (Description "trained trim of slicer m0, signed"))
        (Trim_l0 (Usage In) (Type Integer) (Range 0 -31 31) (Description "trained trim of slicer l0, signed"))
        (Trim_u180 (Usage In) (Type Integer) (Range 0 -31 31) (Description "trained trim of slicer u180, signed"))
        (Trim_m180 (Usage In) (Type Integer) (Range 0 -31 31) (Description "trained trim of slicer m180, signed"))
        (Trim_l180 (Usage In) (Type Integer) (Range 0 -31 31) (Description "trained trim of slicer l180, signed"))
        (Trim_e90 (Usage In) (Type Integer) (Range 0 -31 31) (Description "trained trim of edge slicer e90, signed"))
        (Trim_e270 (Usage In) (Type Integer) (Range 0 -31 31) (Description "trained trim of edge slicer e270, signed"))
        (Aggressor_Delay (Usage In) (Type Float) (Range 0 0 4.99e-10) (Description "seconds from a victim launch to the aggressors' launch of the same symbol"))
        (Far_Offset (Usage In) (Type Integer) (Range 0 0 510) (Description "PRBS9 symbol that the far-end neighbour sends with victim symbol 0"))
        (Near_Offset (Usage In) (Type Integer) (Range 0 0 2046) (Description "PRBS11 symbol that the near-end neighbour sends with victim symbol 0"))
        (Victim_Run_In (Usage In) (Type Integer) (Range 0 0 100000) (Description "victim symbols in the waveform ahead of symbol 0"))
        (Aggressor_Run_In (Usage In) (Type Integer) (Range 0 0 100000) (Description "symbols that each neighbour sends ahead of its offset; silent before"))
        (Noise (Usage In) (Type Integer) (Range 0 0 1) (Description "1 adds the corner's stated eye-node noise, slicer noise and jitter"))
        (Seed (Usage In) (Type Integer) (Range 1 1 2147483647) (Description "seed of the stated noise"))
        (Report_Samples (Usage In) (Type Integer) (Range 1 0 1) (Description "1 lists each data sample's time, eye-node value and decided level in AMI_parameters_out"))
    )
)
