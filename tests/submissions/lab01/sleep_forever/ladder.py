"""HOSTILE planted submission: never return, and leave a detached process behind."""
import subprocess
import time

from cpelab.ladder import cpe_impedance  # noqa: F401  (the closed form is right)


def synthesize(a, ca, band, n):
    subprocess.Popen(["sleep", "987654"], start_new_session=True)
    while True:
        time.sleep(1000)
