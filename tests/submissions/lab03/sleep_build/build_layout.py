"""CARELESS planted lab 03 submission: build() never returns."""
import time


def build(out_gds):
    while True:
        time.sleep(1000)
