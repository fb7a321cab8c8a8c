// ----------------------------------------------------------------------------
// model_overrides.svh  Model parameters passed to dsm_model
// ----------------------------------------------------------------------------
    .CS1(CS1), .CDAC1(CDAC1), .CINT1(CINT1),
    .CS2(CS2), .CDAC2(CDAC2), .CINT2(CINT2), .TEST_RATIO(TEST_RATIO),
    .OTA1_GAIN(OTA1_GAIN), .OTA1_GBW(OTA1_GBW), .OTA1_BETA(OTA1_BETA),
    .OTA1_WHITE(OTA1_WHITE), .OTA1_CORNER(OTA1_CORNER), .OTA1_OFFSET(OTA1_OFFSET),
    .OTA2_GAIN(OTA2_GAIN), .OTA2_GBW(OTA2_GBW), .OTA2_BETA(OTA2_BETA),
    .OTA2_WHITE(OTA2_WHITE), .OTA2_CORNER(OTA2_CORNER),
    .COMPARATOR_OFFSET(COMPARATOR_OFFSET), .COMPARATOR_DELAY(COMPARATOR_DELAY),
    .FCLK(FCLK), .T_SETTLE(T_SETTLE), .TEMPERATURE(TEMPERATURE),
    .NOISE(NOISE), .SEED(SEED)
