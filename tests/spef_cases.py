"""Small SPEF cases for the netlister and flow tests.

Written by hand, a few nets each, in the form that the flow's extraction writes. The tests
write them to a temporary folder, so that no file of extraction output is kept in the
repository.
"""

import tempfile
from pathlib import Path

# lk_small: ports, a clock buffer with its leaf net and one coupling capacitor, in pF
CTRL_ROUTED = r"""*SPEF "ieee 1481-1999"
*DESIGN "lk_small"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 CLK
*2 RST_N
*3 Y
*4 D[0]
*5 D[1]
*6 Q[0]
*7 Q[1]
*8 clknet_leaf_CLK
*9 phase\[0\]
*10 _1_
*11 net1
*12 clkbuf_leaf_CLK

*PORTS
CLK I
RST_N I
Y O
D[0] I
D[1] I
Q[0] O
Q[1] O

*D_NET *1 0.00100
*CONN
*P *1 I
*I *12:A I *D sg13g2_buf_4
*CAP
1 *1 0.00060
2 *12:A 0.00040
*RES
1 *1 *12:A 12.5
*END

*D_NET *2 0.00200
*END

*D_NET *3 0.00300
*END

*D_NET *4 0.00040
*END

*D_NET *5 0.00050
*END

*D_NET *6 0.00060
*END

*D_NET *7 0.00070
*END

*D_NET *8 0.00450
*CONN
*I *12:X O *D sg13g2_buf_4
*CAP
1 *8 0.00400
2 *8 *9 0.00050
*END

*D_NET *9 0.00125
*END

*D_NET *10 0.00015
*END

*D_NET *11 0.00010
*END
"""

# Nets of the flow test's routed lk_ctrl, in pF
FLOW_FINAL = r"""*SPEF "ieee 1481-1999"
*DESIGN "lk_ctrl"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 BUSY
*2 CLK
*3 PRE_N
*4 A[0]
*5 A[1]
*6 clknet_0_CLK
*7 run
*8 release_q\[1\]
*9 net1
*10 net4

*D_NET *1 0.0021
*END

*D_NET *2 0.0083
*END

*D_NET *3 0.0022
*END

*D_NET *4 0.0034
*END

*D_NET *5 0.0019
*END

*D_NET *6 0.0120
*END

*D_NET *7 0.0015
*END

*D_NET *8 0.0011
*END

*D_NET *9 0.0004
*END

*D_NET *10 0.0007
*END
"""


def written(name, text, folder=None):
    """Path of a case written to a folder of its own, or to the given folder."""
    folder = Path(folder) if folder else Path(tempfile.mkdtemp(prefix="lilkeep_spef_"))
    path = folder / name
    path.write_text(text)
    return path
