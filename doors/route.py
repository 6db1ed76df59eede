import numpy as np

from doors import envelope

TONE_HZ = 28e9

# Each edge is its own run from a settled operating point. The tone is steady at both ports
# 0.2 ns after it starts, so it runs 1 ns alone before the edge. At slow_cold the delivered
# tone still rises by about 0.01 dB a ns 8 ns after the edge, so the run goes on 10 ns past
# it, as the single run did, which keeps the printed figures.
EDGE_NS = 1.0
STOP_NS = 11.0
FINAL_NS = (STOP_NS - 3.1, STOP_NS - 0.1)      # window of the delivered tone
STEADY_NS = (0.2, 0.6, EDGE_NS)                # two windows of the tone ahead of the edge
STEADY_DB = 0.1
OFF_STOP_NS = 8.0                              # an edge into all-off needs its fall alone
OFF_DROP_DB = 20.0


def settling(time, wave):
    """Switching time of one edge's run, from its control edge."""
    return envelope.settling_time(time, wave, TONE_HZ, EDGE_NS * 1e-9)


def steady(time, wave):
    """Refuse a run whose tone still moves ahead of its edge."""
    start, middle, stop = (value * 1e-9 for value in STEADY_NS)
    first = envelope.tone_amplitude(time, wave, TONE_HZ, start, middle)
    second = envelope.tone_amplitude(time, wave, TONE_HZ, middle, stop)
    if not first > 0:
        raise ValueError("no tone ahead of the edge")
    change_db = 20 * np.log10(max(second, first * 1e-6) / first)
    if abs(change_db) > STEADY_DB:
        raise ValueError(f"tone moves {change_db:+.3f} dB ahead of the edge, so the run did not "
                         "start settled")


def delivered(time, wave, source_amplitude):
    """Switching time and delivered power (dB) of one edge's run.

    The tone must be steady before the edge, and the delivered tone is taken once the port
    has settled, so a run whose final window begins before that is refused.
    """
    steady(time, wave)
    settle = settling(time, wave)
    if (EDGE_NS * 1e-9 + settle) > FINAL_NS[0] * 1e-9:
        raise ValueError(f"settles {settle * 1e9:.3f} ns after the edge, inside the final window "
                         f"from {FINAL_NS[0]:.4g} ns")
    final = envelope.tone_amplitude(time, wave, TONE_HZ, FINAL_NS[0] * 1e-9, FINAL_NS[1] * 1e-9)
    return settle, envelope.delivered_db(final, source_amplitude)


def falling(time, wave):
    """Time for the previously selected port's tone to fall OFF_DROP_DB below its level ahead of
    the edge, and the depth it ends at (dB, negative), in one edge's run into all-off."""
    steady(time, wave)
    on = envelope.tone_amplitude(time, wave, TONE_HZ, STEADY_NS[1] * 1e-9, EDGE_NS * 1e-9)
    return envelope.falling_time(time, wave, TONE_HZ, EDGE_NS * 1e-9, on, OFF_DROP_DB)
