// ----------------------------------------------------------------------------
// garbled_model_params.svh  A model parameter file cut short mid-line
// ----------------------------------------------------------------------------
localparam real CS1               = 2.012394000e-12;
localparam real CDAC1             = 1.676995000e-12;
localparam real CINT1             = 1.006197000e-11;
localparam real CS2               = 3.786624000e-13;
localparam real CDAC2             = 1.262208000e-13;
localparam real CINT2             = 6.311040000e-13;
localparam real OTA1_GAIN         = 1.255914284e+03;
localparam real OTA1_GBW          = 2.003268571e+07;
localparam real OTA1_BETA         = 7.476353145e-01;
localparam real OTA1_WHITE        = 1.188802587e-16;
localparam real OTA1_CORNER       = 6.646254938e+04;
localparam real OTA2_GAIN         = 1.185837008e+03;
localparam real OTA2_GBW          = 2.040231097e+07;
localparam real OTA2_BETA         = 4.737171495e-01;
localparam real OTA2_WHITE        = 4.947166664e-16;
localparam real OTA2_CORNER       = 5.862432269e+04;
localparam real COMPARATOR_OFFSET = -7.629390000e-07;
localparam real COMPARATOR_DELAY  = 2.573940000e-08;
localparam real FCLK              = 2.04