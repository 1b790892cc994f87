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

NWELL_BOTTOM = 1800
NWELL_TOP = 4170
NWELL_PAST_SIDE = 240

# Tap policy
TAP_PITCH_SITES = 75
WIDEST_ROW_CELL = 34000

# Device bands
# A TAPCELL in the next row reaches across the shared rails, so NMOS gates keep pSD.j clear of its
# ptap pSD (0.195 um), pSD stops pSD.d1 short of its ntap Activ (3.63 um) and PMOS gates keep pSD.i inside that.
NMOS_TOP = 1460
NMOS_LOWEST = 495
PMOS_BOTTOM = 2600
PMOS_HIGHEST = 3300
PSD_TOP = 3600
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
