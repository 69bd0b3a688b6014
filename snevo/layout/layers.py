# LAYERS, as (GDS layer, datatype)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
HVI = (75, 20)
LVID = (81, 60)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)

# Port text sits on the metal's layer with this datatype
TEXT_DATATYPE = 5

# GRID, in um
GRID = 0.005  # x.1b manufacturing grid

# DIFFUSION AND TAP, in um
DIFF_MV_WIDTH = 0.29  # diff/tap.14 MV diffusion width
DIFF_MV_SPACE = 0.30  # diff/tap.15a MV diffusion spacing
DIFF_TO_TAP_MV = 0.37  # diff/tap.15b MV N-diffusion to MV P-tap spacing
GATE_WIDTH_MIN = 0.42  # diff/tap.2 transistor width
LATCHUP_REACH = 15.0  # LU.2 N-diffusion distance to a contacted P-tap

# POLY
POLY_WIDTH = 0.15  # poly.1a
POLY_SPACE = 0.21  # poly.2
POLY_TO_DIFF = 0.075  # poly.4 poly spacing to diffusion
POLY_TO_TAP = 0.055  # poly.5 poly spacing to tap
DIFF_PAST_GATE = 0.25  # poly.7 diffusion overhang of the gate
POLY_PAST_DIFF = 0.13  # poly.8 poly overhang of the gate

# IMPLANTS AND MARKS
SDM_WIDTH = 0.38  # nsdm.2, psdm.2 implant width
SDM_SPACE = 0.38  # nsdm.1, psdm.1 implant spacing
SDM_PAST_DIFF = 0.125  # nsd.5a, psd.5a implant enclosure of diffusion and tap
LVTN_WIDTH = 0.38  # lvtn.1a
LVTN_PAST_GATE = 0.18  # lvtn.4b lvtn enclosure of the gate
LVID_PAST_GATE = 0.10  # Magic's LVID output grows the native device by this
HVI_WIDTH = 0.60  # hvi.1
HVI_PAST_DIFF = 0.185  # Magic's HVI output grows MV diffusion and tap by this
NPC_WIDTH = 0.27  # npc.1
NPC_PAST_LICON = 0.10  # licon.15 npc enclosure of a poly licon

# LICON
LICON_SIZE = 0.17  # licon.1, licon.3 exact size
LICON_SPACE = 0.17  # licon.2
LICON_TO_GATE = 0.055  # licon.11 diffusion licon to gate
LICON_TO_NPC = 0.09  # licon.4 diffusion licon to npc
DIFF_PAST_LICON = 0.04  # licon.5a diffusion enclosure of licon
DIFF_PAST_LICON_END = 0.06  # licon.5c diffusion enclosure of licon, one direction
TAP_PAST_LICON_END = 0.12  # licon.7 tap enclosure of licon, one direction
POLY_PAST_LICON = 0.05  # licon.8 poly enclosure of licon
POLY_PAST_LICON_END = 0.08  # licon.8a poly enclosure of licon, one direction
POLY_LICON_TO_DIFF = 0.19  # licon.14 poly licon to diffusion

# LI AND MCON
LI_WIDTH = 0.17  # li.1
LI_SPACE = 0.17  # li.3
LI_PAST_LICON_END = 0.08  # li.5 li enclosure of licon, one direction
MCON_SIZE = 0.17  # ct.1 exact size
MCON_SPACE = 0.19  # ct.2

# MET1 AND VIA1
MET1_WIDTH = 0.14  # m1.1
MET1_SPACE = 0.14  # m1.2
MET1_WIDE_SPACE = 0.28  # m1.3ab spacing to metal over 3 um wide
MET1_PAST_MCON = 0.03  # m1.4
MET1_PAST_MCON_END = 0.06  # m1.5 one direction
VIA1_SIZE = 0.15  # via.1a exact size
VIA1_SPACE = 0.17  # via.2
MET1_PAST_VIA1 = 0.055  # via.4a
MET1_PAST_VIA1_END = 0.085  # via.5a two adjacent edges

# MET2 AND VIA2
MET2_SPACE = 0.14  # m2.2
MET2_WIDE_SPACE = 0.28  # m2.3ab spacing to metal over 3 um wide
MET2_PAST_VIA1 = 0.055  # m2.4
MET2_PAST_VIA1_END = 0.085  # m2.5 two adjacent edges
VIA2_SIZE = 0.20  # via2.1a exact size
VIA2_SPACE = 0.20  # via2.2
MET2_PAST_VIA2 = 0.04  # via2.4
MET2_PAST_VIA2_END = 0.085  # via2.5 two adjacent edges

# MET3 AND VIA3
MET3_WIDTH = 0.30  # m3.1
MET3_SPACE = 0.30  # m3.2
MET3_WIDE_SPACE = 0.40  # m3.3cd spacing to metal over 3 um wide
MET3_PAST_VIA2 = 0.065  # m3.4
VIA3_SIZE = 0.20  # via3.1 exact size
VIA3_SPACE = 0.20  # via3.2
MET3_PAST_VIA3 = 0.06  # via3.4
MET3_PAST_VIA3_END = 0.09  # via3.5 two adjacent edges

# MET4
MET4_WIDTH = 0.30  # m4.1
MET4_SPACE = 0.30  # m4.2
MET4_WIDE_SPACE = 0.40  # m4.5ab spacing to metal over 3 um wide
MET4_PAST_VIA3 = 0.065  # m4.3

# VIA4 AND MET5
VIA4_SIZE = 0.80  # via4.1 exact size
VIA4_SPACE = 0.80  # via4.2
MET4_PAST_VIA4 = 0.19  # via4.4
MET5_WIDTH = 1.6  # m5.1
MET5_SPACE = 1.6  # m5.2
MET5_PAST_VIA4 = 0.31  # m5.3

# MIM CAPACITOR
CAPM_WIDTH = 1.0  # capm.1
CAPM_SPACE = 0.84  # capm.2a
MET3_PAST_CAPM = 0.14  # capm.3 bottom plate enclosure of capm
CAPM_PAST_VIA3 = 0.14  # capm.4
CAPM_TO_VIA3 = 0.14  # capm.5
CAPM_TO_MET3 = 1.34  # capm.11 as Magic checks it (capm.3 plus capm.2b in the KLayout deck)
