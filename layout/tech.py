"""SKY130 GDS layers and the few shared numbers that the amroc layout scripts use."""
import os

# (layer, datatype) of the kit's GDS map (sky130A.lyt / the kit's DRC deck)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
HVI = (75, 20)       # thick oxide: every 5 V device
LVTN = (125, 44)     # with HVI: the 5 V native NMOS (Magic writes HVNTM over it as over every 5 V NMOS)
HVNTM = (125, 20)    # 5 V NMOS implant
NPC = (95, 20)
RPM = (86, 20)       # res_high_po implant
POLY_RES = (66, 13)  # poly resistor id
CAPM = (89, 44)
PNP_ID = (82, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), LI: (67, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), LI: (67, 16)}

DBU = 0.001          # um per database unit
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PR_GDS = os.path.join(PDK_ROOT, "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds")
GDS_DIR = os.environ.get("AMROC_GDS_DIR", "build/gds")

# upper metals and the MIM capacitor's top connection (sky130A.lyt: met3,70/44,met4)
VIA3 = (70, 44)
MET4 = (71, 20)
LABEL[MET4] = (71, 5)
PIN[MET4] = (71, 16)
