# ---------------------------------------------------------------------------
# prescaler.py : drawn prescaler's top speed through the oscillator buffer
# ---------------------------------------------------------------------------
from pathlib import Path

from intact import divider

# One bisection over the whole range costs fewer probes than the divider bench's two
# at the fast corner, and resolves 35 MHz.
LOW_GHZ = 3.0
HIGH_GHZ = divider.CEILING_GHZ
STEPS = 8


def measure(folder, vdd):
    """fmax at N = 31 and 32 and the headroom over the oscillator's fastest setting."""
    folder = Path(folder)
    session = divider.Session(divider.deck_text(vdd), "prescaler", folder)
    log = open(folder / "prescaler_points.log", "w")
    try:
        best = divider.top_speeds(session, folder, vdd, log, LOW_GHZ, HIGH_GHZ, STEPS)
    finally:
        session.close()
        log.close()
    return divider.speed_figures(best, divider.fastest_ghz(folder))
