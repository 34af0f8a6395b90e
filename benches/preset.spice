* hold state near regulation; the gain starts a little high, so the loop settles by attack
.param h0=1.078 vc0=0.89
.ic v(xagc.h)={h0} v(xagc.vc)={vc0}
