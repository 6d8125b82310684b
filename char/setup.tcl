# Characterisation set-up

namespace eval char {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Logic cells and the Liberty function of each output
    variable cells {
        tl_inv_1 {Y !A}
        tl_nand2_1 {Y !(A&B)}
        tl_xor2_1 {X (A^B)}
    }

    # Corners of specification section 5
    variable corners {
        tt {process tt temp 25 vdd 1.8 condition tt_025C_1v80 library tolas__tt_025C_1v80}
        ss {process ss temp 100 vdd 1.8 condition ss_100C_1v80 library tolas__ss_100C_1v80}
    }

    # Output levels of specification 6.1
    variable low 0.72
    variable high 1.62

    # Input levels come from the sign-off configuration, so that signoff and the characteriser drive alike
    variable config [file join $root signoff tolas.toml]

    # Thresholds of specification 6.2: inputs as shares of their own swing, outputs as shares of PHI
    variable inputThresholdPct 50
    variable outputThresholdPct 66.67
    variable slewLowerPct 50
    variable slewUpperPct 80

    # Input slews in ns (50 to 80% of the input swing), doubling from the fastest edge a tl_inv_1 gives into a small load
    # (about 15 ps) to the slowest it gives into the largest load (about 0.7 ns)
    variable slews {0.01 0.02 0.04 0.08 0.16 0.32 0.64}

    # Loads in pF, doubling from 0.5 fF of wire through one tl_inv_1 input (about 4 fF) to sixteen of them
    variable loads {0.0005 0.002 0.004 0.008 0.016 0.032 0.064}

    # Input edge and capacitance measurement
    variable edgeStart 0.1e-9
    variable maxStep 5e-12
    variable capSlew 0.04
    variable capLoad 0.004

    # Time after the input edge: the slowest fall at the largest load settles within about 3 ns
    variable tailFixed 2e-9
    variable tailPerFarad 8e4
}
