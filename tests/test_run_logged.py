import os
import time

from kadelo import run_logged


def script(tmp_path, body):
    path = tmp_path / "tool.sh"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)
    return [str(path)]


def test_exit_code_and_log(tmp_path):
    assert run_logged(script(tmp_path, "echo ran; echo err >&2; exit 3"), tmp_path / "tool.log", tmp_path) == 3
    assert (tmp_path / "tool.log").read_text() == "ran\nerr\n"


def test_time_out_stops_the_whole_group(tmp_path):
    # the tool's child outlives a kill of the tool alone, as klayout does under the kit's scripts
    command = script(tmp_path, "sleep 30 & echo $! > child.pid; wait")
    assert run_logged(command, tmp_path / "tool.log", tmp_path, timeout=1) is None
    child = int((tmp_path / "child.pid").read_text())

    # the kill reaches the child a moment later, and init reaps it
    for _ in range(50):
        if not running(child):
            break
        time.sleep(0.1)
    assert not running(child)


def running(pid):
    try:
        return open(f"/proc/{pid}/stat").read().split()[2] != "Z"
    except FileNotFoundError:
        return False
