"""OpenSTA and Yosys read-back of a Liberty file; any warning fails."""
import subprocess
import tempfile
from pathlib import Path

TIMEOUT_S = 120


class ReadbackError(RuntimeError):
    pass


def complaints(text):
    return [line.strip() for line in text.splitlines()
            if "warning" in line.lower() or "error" in line.lower()]


def run(command, label, cwd=None):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S,
                              cwd=cwd, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise ReadbackError(f"{label}: {command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ReadbackError(f"{label}: ran past {TIMEOUT_S} s") from None
    output = done.stdout + done.stderr
    found = complaints(output)
    if done.returncode != 0 or found:
        detail = "; ".join(found[:5]) or output.strip()[-400:]
        raise ReadbackError(f"{label}: exit {done.returncode}: {detail}")
    return output


def check_opensta(path):
    path = Path(path).resolve()
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "read.tcl"
        # sta keeps going after a failed command, so the script reports success itself.
        script.write_text(f"read_liberty {{{path}}}\nputs READ_OK\nexit\n")
        output = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], f"OpenSTA on {path}", folder)
    if "READ_OK" not in output:
        raise ReadbackError(f"OpenSTA on {path}: did not finish reading: {output.strip()[-400:]}")


def check_yosys(path):
    path = Path(path).resolve()
    output = run(["yosys", "-p", f"read_liberty -lib {path}"], f"Yosys on {path}")
    if "End of script" not in output:
        raise ReadbackError(f"Yosys on {path}: did not reach the end of its script")


def check(path):
    path = Path(path)
    if not path.is_file():
        raise ReadbackError(f"{path}: no Liberty file")
    check_opensta(path)
    check_yosys(path)
