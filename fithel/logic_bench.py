import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from fithel.logic import PLAN


@cocotb.test()
async def walks(dut):
    plan = json.loads(Path(os.environ[PLAN]).read_text())
    pins = [getattr(dut, pin) for pin in plan["inputs"]]
    output = getattr(dut, plan["output"])
    # the inputs start undriven, so the first step drives every one
    levels = [None] * len(pins)
    with open(plan["seen"], "w") as seen:
        for step in plan["steps"]:
            # a together move's inputs all change in one time step
            for number, level in enumerate(step):
                if level != levels[number]:
                    pins[number].value = int(level)
                    levels[number] = level
            await Timer(plan["settle"], unit="ns")
            seen.write(f"{str(output.value).lower()}\n")
