"""supply_step bench: the whole tr_switch regulating through a 0.3 V VDD step up and back down."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

from wendle_meas.figures import print_figure
import rf
import rfcore
import startup
import stress
import wholechip

# VREF at the top of its range, where the step up starts nearest 5.25 V. The step starts once
# READY is high at the slowest corner (5.3 us at ss_cold) and goes down first from 3.6 V, as the
# pump bench does.
EN_AT = 0.5e-6
VREF = 1.224
STEP = 0.3
STEP_AT = 6.5e-6
STEP_LENGTH = 1e-6
HOLD = 1.5e-6
STOP = STEP_AT + 2 * STEP_LENGTH + 2 * HOLD


def main():
    corner = rfcore.Corner()
    step = STEP if corner.vdd < 3.4 else -STEP
    back_at = STEP_AT + STEP_LENGTH + HOLD
    after = [(STEP_AT, corner.vdd), (STEP_AT + STEP_LENGTH, corner.vdd + step),
             (back_at, corner.vdd + step), (back_at + STEP_LENGTH, corner.vdd)]
    codes = rf.trim_search(corner)
    wholechip.stage_logic(corner.folder)
    log = wholechip.listing(corner, codes)
    pairs, _ = stress.device_pairs(log)
    forward = stress.junctions(log)

    data, maxima, junction = startup.regulation(corner, codes, ["xip.vpump", "vdd", "ready"], pairs, forward, STOP,
                                                name="step", title="supply step", en_at=EN_AT, vref=VREF,
                                                vdd_after=after)

    t = data["time"].real
    vpump = data["v(xip.vpump)"].real
    before = (t >= STEP_AT - HOLD) & (t < STEP_AT)
    through = t >= STEP_AT
    print_figure("vpump_before_v", float(np.mean(vpump[before])))
    print_figure("step_high_v", float(np.max(vpump[through])))
    print_figure("step_low_v", float(np.min(vpump[through])))
    ready = data["v(ready)"].real > 0.5 * corner.vccd
    if not ready[(t >= STEP_AT - 0.2e-6) & (t < STEP_AT)].all():
        raise SystemExit("READY was not high before the step")
    print_figure("ready_falls", int(np.count_nonzero(ready[through][:-1] & ~ready[through][1:])))
    worst_pair = max(maxima, key=maxima.get)
    print(f"largest pair over the run: {worst_pair[0]} to {worst_pair[1]}")
    print_figure("vmax_v", maxima[worst_pair])
    worst_junction = max(junction, key=junction.get)
    print(f"most forward junction over the run: {worst_junction[0]} over {worst_junction[1]}")
    print_figure("well_forward_v", junction[worst_junction])


if __name__ == "__main__":
    main()
