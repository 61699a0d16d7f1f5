#!/usr/bin/env python3
"""Stand-in for the loop model with known answers"""

import json
import sys

REFERENCE_PERIOD = 1 / 48e6


def main():
    parameters = json.load(open(sys.argv[1]))
    command, ratio = sys.argv[2], int(sys.argv[3])
    print(f"source = {parameters['source']}")
    print("fake model: known answers")
    if command == "cold":
        print(f"cold_lock_us = {6 + ratio / 8:g}")
        print("band = 10")
        print("trim = 18")
        print("cal_fail = 0")
        print("locked = 1")
    elif command == "dropout":
        print(f"relock_us = {1 + (32 - ratio) / 40:g}")
        print("relock_code_changes = 0")
        print("locked = 1")
    elif command == "dropout_low":
        print(f"relock_us = {1.4 if ratio == 28 else 1.3:g}")
        print(f"relock_code_changes = {1 if ratio == 24 else 0}")
        print("locked = 1")
    elif command == "loopgain":
        print(f"bandwidth_mhz = {ratio / 12:.4f}")
        print(f"phase_margin_deg = {60 - ratio / 4:g}")
    elif command == "step":
        vctrl, error, stop, output = float(sys.argv[6]), float(sys.argv[7]), float(sys.argv[8]), sys.argv[9]
        with open(output, "w") as stream:
            stream.write("time_s,error_s,vctrl_v\n")
            edge = 0
            while edge * REFERENCE_PERIOD <= stop:
                stream.write(f"{edge * REFERENCE_PERIOD:.6e},{error * 0.8 ** edge:.6e},{vctrl + 1e-3 * edge:.6f}\n")
                edge += 1
    else:
        print(f"unknown command {command}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()
