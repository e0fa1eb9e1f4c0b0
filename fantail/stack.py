import sys

from fantail.gmid import TableError, table

CONDITIONS = ("ss_cold", "tt", "ss_hot")
SUPPLY = 1.08
CORE_BUDGET = 0.96
CORE_CURRENT = 250e-6
TAIL_CURRENT = 500e-6
TAIL_VDS = 0.1


def pair_bias(t, l, gm_id):
    # a cross-coupled pair sits at VDS = VGS in dc, so iterate onto that point
    vds = 0.45
    for _ in range(4):
        point = t.lookup(l, vds, gm_id)
        vds = min(max(point["vgs"], 0.3), 0.6)
    return point


def core(condition):
    nmos = table("sg13_lv_nmos", condition)
    pmos = table("sg13_lv_pmos", condition)
    print(f"core pair at {condition}: {CORE_CURRENT * 1e6:.0f} uA per side, |VDS| = |VGS|, "
          f"budget VGS,n + VSG,p <= {CORE_BUDGET} V")
    print(f"{'L/um':>5} {'gm/ID':>5} {'VGS,n':>6} {'VSG,p':>6} {'sum':>6} {'Wn/um':>6} {'Wp/um':>6} "
          f"{'left':>6} {'fits':>4}")
    for l in nmos.l:
        for gm_id in (14, 15, 16):
            n = pair_bias(nmos, l, gm_id)
            p = pair_bias(pmos, l, gm_id)
            total = n["vgs"] + p["vgs"]
            print(f"{l * 1e6:5.2f} {gm_id:5d} {n['vgs']:6.3f} {p['vgs']:6.3f} {total:6.3f} "
                  f"{CORE_CURRENT / n['id_w'] * 1e6:6.1f} {CORE_CURRENT / p['id_w'] * 1e6:6.1f} "
                  f"{SUPPLY - total:6.3f} {'yes' if total <= CORE_BUDGET else 'no':>4}")
    print()


def tail(condition):
    pmos = table("sg13_lv_pmos", condition)
    print(f"tail pmos at {condition}: {TAIL_CURRENT * 1e6:.0f} uA, |VDS| = {TAIL_VDS} V; "
          f"saturated when gm/gds >= 5 and ID(0.1 V) / ID(0.3 V) >= 0.9 at the same VSG")
    print(f"{'L/um':>5} {'gm/ID':>5} {'VSG':>6} {'W/um':>6} {'Vdsat':>6} {'gm/gds':>6} "
          f"{'ID.1/.3':>7} {'sat':>4}")
    for l in (0.35e-6, 0.5e-6, 0.75e-6, 1e-6):
        for gm_id in (18, 19, 20, 21, 22):
            point = pmos.lookup(l, TAIL_VDS, gm_id)
            ratio = point["id_w"] / pmos.at_vgs(l, 0.3, point["vgs"])["id_w"]
            saturated = point["gm_gds"] >= 5 and ratio >= 0.9
            print(f"{l * 1e6:5.2f} {gm_id:5d} {point['vgs']:6.3f} {TAIL_CURRENT / point['id_w'] * 1e6:6.1f} "
                  f"{point['vdsat']:6.3f} {point['gm_gds']:6.1f} {ratio:7.3f} "
                  f"{'yes' if saturated else 'no':>4}")
    print()


def main():
    try:
        for condition in CONDITIONS:
            core(condition)
            tail(condition)
    except TableError as error:
        print(f"stack: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
