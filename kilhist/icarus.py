"""Icarus runs"""

import re
import subprocess

from kilhist import MeasurementError

TIMEOUT = 900
ANY_ERROR = re.compile(r"\berror\b", re.IGNORECASE)


def run(folder, name, sources, arguments=(), top=None, error=ANY_ERROR, timeout=TIMEOUT):
    """Compile and run one testbench in folder, logged to NAME.log; its output, or MeasurementError."""
    program = folder / f"{name}.vvp"
    compile_command = ["iverilog", "-g2012", *(["-s", top] if top else []), "-o", str(program), *map(str, sources)]
    output = ""
    for command in (compile_command, ["vvp", "-n", str(program), *arguments]):
        try:
            result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                    text=True, errors="replace", timeout=timeout)
        except subprocess.TimeoutExpired:
            raise MeasurementError(f"{command[0]} ran longer than {timeout} s on {name}") from None
        except OSError as error_text:
            raise MeasurementError(f"{command[0]} does not start: {error_text}") from None
        output += result.stdout
        (folder / f"{name}.log").write_text(output)
        if result.returncode != 0 or error.search(result.stdout):
            raise MeasurementError(f"{command[0]} failed on {name} (exit {result.returncode}); "
                                   f"see {folder / name}.log")
    return output
