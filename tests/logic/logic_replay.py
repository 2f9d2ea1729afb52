import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import RisingEdge

from lowstack.training import Lane

# short waits (SETTLE at its floor of 48, FAR_END 0), so that each replay ends soon after its duty loop
WAITS = (64 << 8) | 48
TIMEOUTS = (4 << 8) | 0


@cocotb.test(timeout_time=5000, timeout_unit="us")
async def replay_decisions(dut):
    sequences = json.loads(os.environ["REPLAY_DECISIONS"])
    lane = Lane(dut)
    lane.detector_mode = "replay"
    lane.far_end_mode = "silent"
    await lane.reset()
    await lane.configure(waits=WAITS, timeouts=TIMEOUTS)
    lane.start_agents()

    results = []
    for decisions in sequences:
        lane.replay = decisions
        lane.strobes = 0
        result = await lane.bring_up("long")
        assert result["failed"] and result["cause"] in (2, 4, 5), result
        assert lane.strobes == len(decisions), (lane.strobes, decisions)
        results.append([result["code_55"], result["code_aa"], result["trim"], result["cause"] in (2, 5)])
        await RisingEdge(dut.ck312)

    Path(os.environ["REPLAY_RESULT"]).write_text(json.dumps(results))
    assert not lane.problems, lane.problems
