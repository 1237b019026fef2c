// Pitra stage model parameters

// A parameter port list includes this file. A comma that follows goes on a
// line of its own, because Icarus takes nothing after an include on its line.

    // closed loop
    parameter real CAP_RATIO = 8.0,
    parameter real LOOP_GAIN_ERROR = 0.0,
    parameter real DEAD_ZONE_RESIDUE_V = 0.0,

    // phase-2 response
    parameter real PHASE2_DELAY_NS = 0.7,
    parameter real SLEW_RATE_V_PER_NS = 1.5,
    parameter real LINEAR_RANGE_V = 0.2,
    parameter real TIME_CONSTANT_NS = 2.0,

    // output common mode against VCM
    parameter real OUTPUT_CM_OFFSET_V = 0.0,

    // input-referred noise frozen at sampling
    parameter real SAMPLED_NOISE_RMS_V = 0.0,
    parameter int  NOISE_SEED = 1,

    // supply current, every supply pin
    parameter real SUPPLY_CURRENT_A = 0.0,
    parameter real POWERDOWN_CURRENT_A = 0.0,

    parameter real TIME_STEP_NS = 0.01
