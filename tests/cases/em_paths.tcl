# DC paths of lna9g5 for the em tests

# The Q2 collector strap is the narrow Metal1 of the current layout and is over its limit
set em_paths {
    {name {Q2 collector strap} net c2 layer Metal1 size 0.23 terminals {Q2.C}}
    {name {Q2 collector to L1 LA} net c2 layer TopMetal2 size 5.0 terminals {Q2.C}}
    {name {Q2 collector stack} net c2 layer Via1 size 40 terminals {Q2.C}}
    {name {Q2 emitter stack} net x1 layer Via1 size 40 terminals {Q2.E}}
    {name {Q1 collector bus} net x1 layer Metal2 size 10.0 terminals {Q1A.C Q1B.C Q1C.C Q1D.C Q1E.C}}
    {name {Q1 emitter bar} net e1 layer TopMetal2 size 5.0 terminals {Q1A.E Q1B.E Q1C.E Q1D.E Q1E.E}}
    {name {Q1A emitter contacts} net e1 layer Cont size 16 terminals {Q1A.E}}
    {name {LE LA to VSS rail} net VSS layer TopMetal2 size 5.0 terminals {LE.m}}
    {name {L1 LB to CDEC} net vf layer TopMetal1 size 5.0 terminals {L1.p}}
    {name {RFEED to vf} net vf layer Metal5 size 10.0 terminals {RFEED.M}}
    {name {MP2 drain strap} net c3 layer Metal1 size 2.0 terminals {MP2.D}}
    {name {MP2 source stack} net VCC layer TopVia1 size 2 terminals {MP2.S MP2.B}}
}
