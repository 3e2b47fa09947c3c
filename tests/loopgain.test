# ------------------------------------------------------------------------------
# loopgain.test  --  loop gain against hand-computed cases
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] model loopgain.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Crossover at the geometric mean of zero and pole
# ------------------------------------------------------------------------------
# R1 = 10k, C1 = 8p, C2 = 1p, Icp = 50 uA, Kvco = 1.6875 GHz/V, N = 20, T = 4 ns.
#   zero  wz = 1/(R1 C1)              = 1.25e7 rad/s
#   pole  wp = (C1+C2)/(R1 C1 C2)     = 1.125e8 rad/s, so wp/wz = 9 and r = 3
#   wc = sqrt(wz wp)                  = 3.75e7 rad/s
#   |Z(wc)| = r / (wc (C1+C2))        = 3 / (3.75e7 * 9e-12) = 8888.9 ohm
#   |G(wc)| = 50e-6 * 1.6875e9 * 8888.9 / (20 * 3.75e7) = 1.000
#   bandwidth = 3.75e7 / (2 pi)       = 5.968310 MHz
#   margin = atan(3) - atan(1/3) - wc T/2 = 71.56505 - 18.43495 - 4.29718
#                                     = 48.83292 deg
# A factor of 2 in Icp, Kvco or N moves the bandwidth by 40 % or more, and T in
# place of T/2 takes 4.3 deg off the margin.
set geometric {icp 50e-6 kvco 1.6875e9 ratio 20 r1 10e3 c1 8e-12 c2 1e-12 period 4e-9}

test loopgain-1.1 {bandwidth at the geometric mean} -body {
    near [loopgain::bandwidth $geometric] 5.968310e6 1e2
} -result 1

test loopgain-1.2 {margin at the geometric mean} -body {
    near [loopgain::margin $geometric] 48.83292 1e-3
} -result 1

test loopgain-1.3 {unity magnitude at 3.75e7 rad/s} -body {
    near [lindex [loopgain::gain $geometric 3.75e7] 0] 1.0 1e-9
} -result 1

# ------------------------------------------------------------------------------
# No C2, so Z = R1 + 1/(s C1)
# ------------------------------------------------------------------------------
# R1 = 1k, C1 = 1n, Icp = 100 uA, Kvco = 1 GHz/V, N = 10, T = 4 ns, a = Icp Kvco/N = 1e4.
#   |G|^2 = a^2 (R1^2 + 1/(w C1)^2) / w^2 = 1 gives, with x = w^2,
#   x^2 - a^2 R1^2 x - a^2/C1^2 = 0, x = (1e14 + sqrt(1e28 + 4e26)) / 2
#     = 1e14 (1 + 1.0198039) / 2      = 1.0099020e14
#   wc = 1.0049388e7 rad/s, bandwidth = 1.599410 MHz
#   margin = atan(wc R1 C1) - wc T/2 = atan(10.049388) - 0.0200988 rad
#          = 84.31729 - 1.15157       = 83.16571 deg
set series {icp 100e-6 kvco 1e9 ratio 10 r1 1e3 c1 1e-9 c2 0 period 4e-9}

test loopgain-2.1 {bandwidth without C2} -body {
    near [loopgain::bandwidth $series] 1.599410e6 1e2
} -result 1

test loopgain-2.2 {margin without C2} -body {
    near [loopgain::margin $series] 83.16571 1e-3
} -result 1

# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------
test loopgain-3.1 {missing parameter} -body {
    loopgain::bandwidth {icp 50e-6 kvco 4e9 ratio 28 r1 7e3 c1 12e-12 c2 0.4e-12}
} -returnCodes error -result {loop parameter period is missing}

test loopgain-3.3 {negative period} -body {
    loopgain::margin [dict replace $geometric period -4e-9]
} -returnCodes error -result {loop parameter period must be positive: -4e-9}

test loopgain-3.4 {misspelt key} -body {
    loopgain::bandwidth [dict replace [dict remove $geometric kvco] kvc0 1.6875e9]
} -returnCodes error -result {loop parameter kvco is missing}

test loopgain-3.5 {extra misspelt key beside a good one} -body {
    loopgain::bandwidth [dict replace $geometric rl 10e3]
} -returnCodes error -result {unknown loop parameter rl}

test loopgain-3.6 {garbled value} -body {
    loopgain::bandwidth [dict replace $geometric icp 50u]
} -returnCodes error -result {loop parameter icp is not a number: 50u}

test loopgain-3.7 {zero pump current} -body {
    loopgain::bandwidth [dict replace $geometric icp 0]
} -returnCodes error -result {loop parameter icp must be positive: 0}

test loopgain-3.2 {no crossover in range} -body {
    loopgain::bandwidth {icp 1e-30 kvco 1 ratio 28 r1 7e3 c1 12e-12 c2 0.4e-12 period 4e-9}
} -returnCodes error -match glob -result {unity gain lies outside*}

cleanupTests
