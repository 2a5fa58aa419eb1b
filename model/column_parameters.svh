// Parameters of the column model, shared by column_analog, column_model and model_run
    parameter real VDD             = 1.2,
    parameter real TEMP_C          = 27.0,
    parameter real PH_RESET        = 7.0,
    parameter real COUPLING        = 0.308,
    parameter real NERNST          = 0.046,
    parameter real I_RESET         = 30.0e-9,
    parameter real SLOPE_N         = 1.35,
    // relative change of the pixel current per volt of N0 (through MC's output resistance)
    parameter real DRAIN_SLOPE     = 0.0,
    // effective values, with the switches and the follower input
    parameter real C0              = 80.0e-15,
    parameter real C_HOLD          = 41.6e-15,
    parameter real FOLLOWER_GAIN   = 0.848,
    parameter real FOLLOWER_OFFSET = 0.126,
    parameter real RAMP_START      = 1.205,
    parameter real RAMP_SLOPE      = 4.03e5,
    parameter real CMP_OFFSET      = 0.0,
    parameter real CMP_DELAY       = 1.0e-9,
    parameter real CMP_LEVEL       = 0.68,
    // fitted by the model bench; flat by default
    parameter real CMP_DELAY_SLOPE = 0.0,
    // regeneration: the delay grows by CMP_TAU for every factor e that the overdrive falls
    // below CMP_OVERDRIVE, the overdrive at which CMP_DELAY was measured; none by default
    parameter real CMP_TAU         = 0.0,
    parameter real CMP_OVERDRIVE   = 1.0e-3,
    parameter real CLK_PERIOD      = 5.0e-9,
    // switch charge, as the step each edge puts on its node
    parameter real P0_STEP         = 20.0e-3,
    parameter real P1_STEP         = 26.2e-3,
    parameter real S0_CLOSE_STEP   = -3.47e-3,
    parameter real S0_OPEN_STEP    = 6.42e-3,
    // floating gate between resets: net current into it at its released level, the
    // conductance that pulls it back (mostly the off reset switch), and its total
    // capacitance; fitted by the model bench, no leak by default
    parameter real FG_CURRENT      = 0.0,
    parameter real FG_CONDUCTANCE  = 0.0,
    parameter real C_FG            = 84.0e-15
