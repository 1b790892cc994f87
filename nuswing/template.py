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

# Device bands, inside the limits that NW.c, NW.d, Act.b across a shared rail and M1.b to the rails set
NMOS_TOP = 1150
NMOS_LOWEST = 150
PMOS_BOTTOM = 2300
PMOS_HIGHEST = 3400
NMOS_STRIP_LOWEST = 400
PMOS_STRIP_HIGHEST = 3380

# Inner Metal2 tracks, which are not the router's
METAL2_TRACKS = {"n_low": 550, "n_high": 960, "n_gate": 1480, "p_gate": 1970, "p_low": 2470, "p_high": 2880}


def horizontal_tracks():
    return [TRACK_Y0 + k * TRACK_Y_PITCH for k in range(TRACK_ROWS)]


def vertical_tracks(width):
    return [x for x in range(TRACK_X0, width, TRACK_X_PITCH)]


def track_number(y):
    """The number k of the horizontal track at y = 0.21 + k x 0.42 um."""
    return (y - TRACK_Y0) // TRACK_Y_PITCH
