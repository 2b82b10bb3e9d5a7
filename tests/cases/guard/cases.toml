# Guard ring cases for tests/test_guard_check.py. Each draws one transistor (w 1 um, l 0.5 um,
# gate contacts above) with its channel on INT and CASN, and rings drawn by ravic.layout.guard
# around its diffusion. space is the ring's inner edge from the diffusion in um as left, below,
# right, above; "reach" stands for the kit's GUARD_REACH. gap cuts the ring's tap one grid step
# wide on that side. expect is "guarded" or a part of the finding.

[[case]]
name = "nfet_clean"
kind = "nfet"
rings = [{ kind = "p", net = "VSS", space = [1.2, 1.2, 1.2, 1.2] }]
expect = "guarded"

[[case]]
name = "pfet_clean"
kind = "pfet"
rings = [{ kind = "n", net = "VDD", space = [1.2, 1.2, 1.2, 1.2] }]
expect = "guarded"

[[case]]
name = "nfet_gap_below"
kind = "nfet"
rings = [{ kind = "p", net = "VSS", space = [1.2, 1.2, 1.2, 1.2], gap = "below" }]
expect = "not inside a closed p+ ring"

[[case]]
name = "pfet_gap_left"
kind = "pfet"
rings = [{ kind = "n", net = "VDD", space = [1.2, 1.2, 1.2, 1.2], gap = "left" }]
expect = "not inside a closed n+ ring"

[[case]]
name = "nfet_at_reach"
kind = "nfet"
rings = [{ kind = "p", net = "VSS", space = ["reach", "reach", "reach", "reach"] }]
expect = "guarded"

[[case]]
name = "nfet_one_step_too_far"
kind = "nfet"
rings = [{ kind = "p", net = "VSS", space = ["reach+grid", "reach+grid", "reach+grid", "reach+grid"] }]
expect = "farther than 1.5 um on both axes"

[[case]]
name = "pfet_one_step_too_far"
kind = "pfet"
rings = [{ kind = "n", net = "VDD", space = ["reach+grid", "reach+grid", "reach+grid", "reach+grid"] }]
expect = "farther than 1.5 um on both axes"

# one side near and its opposite one step too far, in both orders on both axes, the other axis far
[[case]]
name = "left_near_right_past"
kind = "nfet"
rings = [{ kind = "p", net = "VSS", space = [0.5, 2.5, "reach+grid", 2.5] }]
expect = "farther than"

[[case]]
name = "left_past_right_near"
kind = "nfet"
rings = [{ kind = "p", net = "VSS", space = ["reach+grid", 2.5, 0.5, 2.5] }]
expect = "farther than"

[[case]]
name = "below_near_above_past"
kind = "nfet"
rings = [{ kind = "p", net = "VSS", space = [2.5, 0.5, 2.5, "reach+grid"] }]
expect = "farther than"

[[case]]
name = "below_past_above_near"
kind = "nfet"
rings = [{ kind = "p", net = "VSS", space = [2.5, "reach+grid", 2.5, 1.2] }]
expect = "farther than"

# one axis within reach on both sides is enough, whichever axis it is
[[case]]
name = "vertical_pair_within"
kind = "nfet"
rings = [{ kind = "p", net = "VSS", space = [2.5, 1.2, 2.5, 1.2] }]
expect = "guarded"

[[case]]
name = "horizontal_pair_within"
kind = "nfet"
rings = [{ kind = "p", net = "VSS", space = [1.2, 2.5, 1.2, 2.5] }]
expect = "guarded"

[[case]]
name = "nfet_ring_on_vdd"
kind = "nfet"
rings = [{ kind = "p", net = "VDD", space = [1.2, 1.2, 1.2, 1.2] }]
expect = "ring is on VDD, not VSS"

[[case]]
name = "pfet_ring_on_sel"
kind = "pfet"
rings = [{ kind = "n", net = "SEL", space = [1.2, 1.2, 1.2, 1.2] }]
expect = "ring is on SEL, not VDD"

[[case]]
name = "nfet_no_ring"
kind = "nfet"
rings = []
expect = "not inside a closed p+ ring"

[[case]]
name = "pfet_no_ring"
kind = "pfet"
rings = []
expect = "not inside a closed n+ ring"

[[case]]
name = "nfet_in_n_ring"
kind = "nfet"
rings = [{ kind = "n", net = "VDD", space = [1.2, 1.2, 1.2, 1.2] }]
expect = "not inside a closed p+ ring"

# two rings: the inner one on the wrong net, the outer one good, and the other way round
[[case]]
name = "inner_wrong_outer_good"
kind = "nfet"
rings = [{ kind = "p", net = "VDD", space = [0.3, 0.3, 0.3, 1.1] },
         { kind = "p", net = "VSS", space = [1.0, 1.0, 1.0, 1.9] }]
expect = "guarded"

[[case]]
name = "inner_good_outer_wrong"
kind = "nfet"
rings = [{ kind = "p", net = "VSS", space = [0.3, 0.3, 0.3, 1.1] },
         { kind = "p", net = "VDD", space = [1.0, 1.0, 1.0, 1.9] }]
expect = "guarded"

[[case]]
name = "both_rings_wrong"
kind = "nfet"
rings = [{ kind = "p", net = "VDD", space = [0.3, 0.3, 0.3, 1.1] },
         { kind = "p", net = "CAS", space = [1.0, 1.0, 1.0, 1.9] }]
expect = "ring is on VDD, not VSS"
