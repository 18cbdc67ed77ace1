import os
import subprocess
import sys
from pathlib import Path

from mobstak import channel, model
from mobstak.sim import ROOT, cpu_seconds

RESET_TARGET = "logic-reset"


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logicbench"))


def logic_bench(work):
    """Failures of the self-checking bench, with the model at its nominal parameters."""
    response = channel.pulse_response(folder=work / "pulse")
    parameters = model.nominal_parameters(model.pulse_table(response.normalized, channel.TIME_STEP))
    model.write_parameters(work / "model_params.txt", parameters)
    binary = model.compile_model(work, "tb_logic", ["rtl/prbs_check.sv", "model/tb_logic.sv"])
    figures = model.run_model(work, binary, ["fast"])
    for name in ("checks", "failures"):
        if name not in figures:
            raise model.ModelError(f"the logic bench printed no {name}, see {work / 'model.log'}")
    if figures["checks"] < 1:
        raise model.ModelError("the logic bench made no check")
    return figures


def reset_test():
    """Unknown outputs after reset, from the logic's own Icarus test, which also holds stack_en low."""
    result = subprocess.run(["make", "-s", RESET_TARGET], cwd=ROOT, capture_output=True, text=True)
    figures = model.read_figures(result.stdout)
    for name in ("unknown_outputs", "stack_on_early"):
        if name not in figures:
            raise model.ModelError(f"make {RESET_TARGET} printed no {name}:\n{result.stdout}{result.stderr}")
    if figures["stack_on_early"] != 0:
        raise model.ModelError(f"make {RESET_TARGET}: stack_en high in reset or in the hold after it "
                               f"{figures['stack_on_early']:g} times")
    if result.returncode != 0 and figures["unknown_outputs"] == 0:
        raise model.ModelError(f"make {RESET_TARGET} failed with no unknown output:\n{result.stderr}")
    return figures["unknown_outputs"]


def main():
    work = folder()
    work.mkdir(parents=True, exist_ok=True)
    try:
        figures = logic_bench(work)
        unknown = reset_test()
    except model.ModelError as error:
        sys.exit(str(error))
    for line in (work / "model.log").read_text().splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    print(f"checks = {figures['checks']:g}")
    print(f"failures = {figures['failures']:g}")
    print(f"prbs31_symbols_per_lane = {figures.get('prbs31_symbols_per_lane', 0):g}")
    print(f"user_symbols_compared = {figures.get('user_symbols_compared', 0):g}")
    print(f"unknown_outputs = {unknown:g}")
    print(f"bench_cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
