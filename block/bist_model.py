#!/usr/bin/env python3
# Model of the BIST signature

import argparse
import sys

WIDTH = 12
LFSR_POLYNOMIAL = (12, 11, 10, 4, 0)
MISR_POLYNOMIAL = (12, 6, 4, 1, 0)
LFSR_RESET = 1 << 0


def lfsr_next(state):
    # Shift towards the top bit and feed back the tapped bits into bit 0
    taps = [exponent - 1 for exponent in LFSR_POLYNOMIAL if exponent > 0]
    feedback = 0
    for tap in taps:
        feedback ^= (state >> tap) & 1
    return ((state << 1) | feedback) & ((1 << WIDTH) - 1)


def misr_next(state, response):
    modulus = sum(1 << exponent for exponent in MISR_POLYNOMIAL)
    shifted = state << 1
    if shifted >> WIDTH:
        shifted ^= modulus
    return shifted ^ response


def response_of(state, started, fault):
    bit = [(state >> index) & 1 for index in range(WIDTH)]
    # Move the second input of the lfsr[5] & lfsr[7] term to lfsr[9] under the fault
    partner = bit[9] if fault == "nand_input_moved" else bit[7]
    terms = [
        bit[0] ^ started,
        bit[1] ^ (bit[5] & partner),
        bit[2] | bit[8],
        bit[3] ^ bit[6],
        1 - (bit[4] & bit[11]),
        bit[5],
        bit[6] ^ bit[0],
        bit[7] & (1 - bit[2]),
        bit[8] ^ bit[10],
        bit[9],
        bit[10] ^ (bit[1] | bit[4]),
        bit[11] ^ bit[2],
    ]
    return sum(term << index for index, term in enumerate(terms))


def signature(cycles, fault):
    lfsr, misr, started = LFSR_RESET, 0, 0
    for _ in range(cycles):
        lfsr, misr, started = lfsr_next(lfsr), misr_next(misr, response_of(lfsr, started, fault)), 1
    return misr


def main():
    parser = argparse.ArgumentParser(description="BIST signature after a number of clocks")
    parser.add_argument("--cycles", type=int, default=100)
    parser.add_argument("--fault", choices=["nand_input_moved"])
    options = parser.parse_args()
    if options.cycles < 1:
        parser.error("--cycles must be at least 1")

    print(f"cycles {options.cycles}")
    print(f"fault {options.fault or 'none'}")
    print(f"reset_state {LFSR_RESET:03x}")
    print(f"signature {signature(options.cycles, options.fault):03x}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
