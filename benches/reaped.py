import os
import time


def wait_reaped(process, timeout_s, poll_s):
    """Exit code and resource usage of a child, reaped with wait4 so that its own CPU time and peak
    memory are known; None once it has run past timeout_s and been killed."""
    deadline = time.monotonic() + timeout_s
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            return os.waitstatus_to_exitcode(status), usage
        if time.monotonic() > deadline:
            process.kill()
            os.wait4(process.pid, 0)
            return None
        time.sleep(poll_s)
