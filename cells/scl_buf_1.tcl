# scl_buf_1 -- STSCL buffer, drive 1: Y_P follows A_P, Y_N is its complement.
# One differential pair (M1, M2) on a long-L tail (MT), pfet loads (ML1, ML2)
# whose gate bias VBP sets the swing for the tail current set by VBN.
wuscl::define scl_buf_1 {
    drive   1
    inputs  {A}
    outputs {Y}
    logic   {Y A}
    devices {
        MT  tail {d TAIL g VBN s VGND b VNB}
        M1  pair {d Y_N  g A_P s TAIL b VNB}
        M2  pair {d Y_P  g A_N s TAIL b VNB}
        ML1 load {d Y_N  g VBP s VPWR b VPB}
        ML2 load {d Y_P  g VBP s VPWR b VPB}
    }
    # Left to right.  "share" merges a device's first diffusion with the one
    # before it; "gate top|bottom" says which end carries the poly contact.
    nrow {
        M1 {order {d s} gate top}
        M2 {order {s d} gate top}
        MT {order {d s} gate top}
    }
    prow {
        ML1 {order {d s} gate top over M1}
        ML2 {order {s d} gate top over M2}
    }
    # Wires name terminals, never coordinates.  The loads' gates meet on a poly
    # bar above them so VBP crosses the VPWR columns without touching them; TAIL
    # jumps the Y_P column on met1.
    wires {
        pin     A_P  {M1 g}
        pin     A_N  {M2 g}
        join    Y_N  {M1 d} {ML1 d}
        join    Y_P  {M2 d} {ML2 d}
        bridge  TAIL {M1 s} {M2 s}
        jumper  TAIL {M2 s} {MT d}
        rail    VGND {MT s}
        rail    VPWR {ML1 s}
        rail    VPWR {ML2 s}
        gate    VBN  {MT}
        gatebar VBP  {ML1 ML2} right
        bias    VBN
        bias    VBP
    }
}
