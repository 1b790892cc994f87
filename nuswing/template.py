"""NuswingSite row template"""

# All values in nm, from the architecture's Template table
SITE_NAME = "NuswingSite"
SITE_WIDTH = 480
HEIGHT = 3780

RAIL_WIDTH = 440
VSS_Y = 0
VDD_Y = HEIGHT

TRACK_Y0, TRACK_Y_PITCH, TRACK_ROWS = 210, 420, 9
TRACK_X0, TRACK_X_PITCH = 240, 480

BIAS_WIDTH = 200
VBIAS_Y = TRACK_Y0 + 3 * TRACK_Y_PITCH
VREF_Y = TRACK_Y0 + 5 * TRACK_Y_PITCH
BIAS_INSET = 120

# Kit edges
# NWell, pSD and the rail ties stop where the kit's sg13g2_stdcell cells stop theirs, so that either
# library abuts the other. NWell keeps NW.d (0.31 um, section 5.1) from N+ Activ at 1.44 um, the pSD
# band keeps pSD.j (0.30 um, section 5.10) from the NMOS gates and pSD.d1 (0.03 um) from the ntap.
NWELL_BOTTOM = 1750
NWELL_TOP = 4170
NWELL_PAST_SIDE = 240
PSD_BOTTOM = 1760
PSD_TOP = 3600
PSD_PAST_SIDE = 70
TIE_HALF = 150

# Tap policy
TAP_PITCH_SITES = 75
WIDEST_ROW_CELL = 34000

# Device bands
# A tie on the next rail reaches across it, so NMOS gates keep pSD.j clear of its ptap pSD (0.18 um)
# and PMOS gates keep pSD.i inside the pSD band, which stops at 3.60 um.
NMOS_TOP = 1440
NMOS_LOWEST = 480
PMOS_BOTTOM = 2600
PMOS_HIGHEST = 3300
NMOS_STRIP_LOWEST = 440
PMOS_STRIP_HIGHEST = 3340

# Inner Metal2 tracks, which are not the router's
METAL2_TRACKS = {"n_low": 590, "n_high": 1000, "n_gate": 1790, "p_gate": 2270, "p_strip": 2900, "p_low": 2470, "p_high": 2880}


def horizontal_tracks():
    return [TRACK_Y0 + k * TRACK_Y_PITCH for k in range(TRACK_ROWS)]


def vertical_tracks(width):
    return [x for x in range(TRACK_X0, width, TRACK_X_PITCH)]


def track_number(y):
    """The number k of the horizontal track at y = 0.21 + k x 0.42 um."""
    return (y - TRACK_Y0) // TRACK_Y_PITCH
