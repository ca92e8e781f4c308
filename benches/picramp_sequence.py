"""Phase counts of one conversion, as rtl/picramp_sequencer.sv runs them, and the benches' clock."""

PERIOD = 10e-9

# Phase counts from the rising start
PRECHARGE_0 = 100
DROP = 64
AUTO_ZERO = 50
LEAD_IN = 64
PRECHARGE_1 = 100
RESET_WINDOW = 128
PRECHARGE_2 = 100
SIGNAL_WINDOW = 1200
CONVERSION = (PRECHARGE_0 + DROP + AUTO_ZERO + LEAD_IN + PRECHARGE_1 + RESET_WINDOW + PRECHARGE_2
              + SIGNAL_WINDOW)

# Phases in order, with the sequencer's names
PHASES = [("PRECHARGE0", PRECHARGE_0), ("DROP", DROP), ("AUTOZERO", AUTO_ZERO), ("LEADIN", LEAD_IN),
          ("PRECHARGE1", PRECHARGE_1), ("RESET_CONV", RESET_WINDOW), ("PRECHARGE2", PRECHARGE_2),
          ("SIGNAL_CONV", SIGNAL_WINDOW)]

# Precharge 0 begins on the third rising clock edge after start rises.
START_LATENCY = 3

# The benches move the pixel 20 clocks into precharge 2.
PIXEL_TRANSFER = START_LATENCY + PRECHARGE_0 + DROP + AUTO_ZERO + LEAD_IN + PRECHARGE_1 + RESET_WINDOW + 20

# Parameters of picramp_sequencer that hold each count
RTL_PARAMETERS = {
    "PRECHARGE0_COUNTS": PRECHARGE_0,
    "DROP_COUNTS": DROP,
    "AUTOZERO_COUNTS": AUTO_ZERO,
    "LEADIN_COUNTS": LEAD_IN,
    "PRECHARGE1_COUNTS": PRECHARGE_1,
    "RESET_COUNTS": RESET_WINDOW,
    "PRECHARGE2_COUNTS": PRECHARGE_2,
    "SIGNAL_COUNTS": SIGNAL_WINDOW,
}

# Parameters of picramp_capture: a signal conversion without a flip counts the window's full length
CAPTURE_PARAMETERS = {
    "SIGNAL_COUNTS": SIGNAL_WINDOW,
}
