* Four bond wires of 1 nH and 0.5 ohm in parallel from the VSS pin to the board ground.
LVSS 0 vss_bond 0.25n
RVSS vss_bond vss_pin 0.125
