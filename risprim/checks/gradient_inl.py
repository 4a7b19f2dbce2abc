# ------------------------------------------------------------------
# gradient_inl.py: INL of the drawn array under a Vt gradient
# ------------------------------------------------------------------

import argparse
import math
import sys

GRADIENT = 0.05e-3      # V per um, the stated threshold gradient
ANGLES = range(0, 180, 15)
LIMIT = 0.5             # LSB


def meets(value, limit=LIMIT):
    if math.isnan(value):
        raise ValueError("INL is not a number")
    return value <= limit


def unit_errors(positions, angle, gm_id, gradient=GRADIENT):
    """Relative current error of each unit, in switching order.

    A higher threshold lowers the current: dI / I = -gm/ID * dVt, with
    dVt measured from the array centre along the gradient's direction.
    """
    if math.isnan(gm_id) or gm_id <= 0:
        raise ValueError(f"gm/ID of {gm_id} is not a positive number")
    cx = sum(x for x, _ in positions) / len(positions)
    cy = sum(y for _, y in positions) / len(positions)
    c, s = math.cos(math.radians(angle)), math.sin(math.radians(angle))
    return [-gm_id * gradient * ((x - cx) * c + (y - cy) * s) for x, y in positions]


def endpoint_inl(errors):
    """INL in LSB at every code 0 to N, against the line through codes 0 and N."""
    totals = [0.0]
    for error in errors:
        totals.append(totals[-1] + 1.0 + error)
    lsb = totals[-1] / len(errors)
    return [total / lsb - code for code, total in enumerate(totals)]


def worst_inl(positions, gm_id, angles=ANGLES, gradient=GRADIENT):
    """Largest |INL| over every code and angle, with the angle where it occurs."""
    if not positions:
        raise ValueError("no unit positions")
    worst, where = -1.0, None
    for angle in angles:
        inl = max(abs(v) for v in endpoint_inl(unit_errors(positions, angle, gm_id, gradient)))
        if inl > worst:
            worst, where = inl, angle
    return worst, where


def positions_of(sites, pitch_x, pitch_y):
    """Centres of the switched units in thermometer order; the spare site is left out."""
    ordered = sorted(sites, key=lambda s: s.index)
    return [(s.column * pitch_x, s.row * pitch_y) for s in ordered if s.index <= 255]


def main(argv=None):
    from risprim.checks.wiring_order import WiringError, drawn_order, positions
    from risprim.kit import load
    from risprim.sizing.matching import unit_gm_id

    parser = argparse.ArgumentParser(description="Gradient INL of the drawn unit array.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--gds", required=True, help="layout of the array (idac_array)")
    parser.add_argument("--angle", type=int, choices=ANGLES, help="one angle, deg (default: all)")
    args = parser.parse_args(argv)
    angles = ANGLES if args.angle is None else [args.angle]
    kit = load(args.kit)
    try:
        order = drawn_order(args.gds, kit)
    except WiringError as error:
        print(f"{args.kit}: no switching order from {args.gds}: {error}")
        return 2
    worst, angle = worst_inl(positions(order), unit_gm_id(kit), angles)
    verdict = "meets" if meets(worst) else "exceeds"
    print(f"gradient_inl_lsb = {worst:.4f}")
    print(f"{args.kit}: largest |INL| {worst:.4f} LSB at {angle} deg {verdict} {LIMIT} LSB")
    return 0 if meets(worst) else 1


if __name__ == "__main__":
    sys.exit(main())
