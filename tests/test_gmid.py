import numpy as np
import pytest

from fantail.gmid import Table, TableError, table

N = 1.3
UT = 0.025
K = 2e-6
LAMBDA = 1.0
COX = 10e-3
COV = 0.3e-9
W = 10e-6
LENGTHS = np.array([0.13e-6, 0.5e-6, 1e-6])
DRAINS = np.array([0.3, 0.6])
GATES = np.round(np.arange(121) * 0.01, 2)


def model(vgs, l, vds):
    # ekv interpolation: gm/ID = sigmoid(u) / (n UT ln(1 + e^u)), no dependence on W
    vt = 0.3 + 0.1 * l / 1e-6
    u = (vgs - vt) / (2 * N * UT)
    soft = np.log1p(np.exp(u))
    id = W * K / l * (2 * N * UT) ** 2 * soft**2 * (1 + LAMBDA * vds)
    gm_id = 1 / (1 + np.exp(-u)) / (N * UT * soft)
    return id, gm_id


def write(path, drop=()):
    l, vds, vgs = np.meshgrid(LENGTHS, DRAINS, GATES, indexing="ij")
    id, gm_id = model(vgs, l, vds)
    data = {
        "w": np.array(W), "l": LENGTHS, "vds": DRAINS, "vgs": GATES,
        "id": id, "gm": gm_id * id, "gds": LAMBDA * id / (1 + LAMBDA * vds),
        "vdss": 0.05 + 0.5 * vgs, "cgg": W * l * COX + 0 * vgs,
        "cgsol": W * COV + 0 * vgs, "cgdol": W * COV + 0 * vgs,
    }
    np.savez(path, **{name: value for name, value in data.items() if name not in drop})
    return path


@pytest.fixture
def synthetic(tmp_path):
    return Table(write(tmp_path / "dev_tt.npz"))


def test_on_grid(synthetic):
    l, vds, vgs = 0.5e-6, 0.6, 0.70
    id, gm_id = model(vgs, l, vds)
    cgg = W * l * COX + 2 * W * COV
    got = synthetic.lookup(l, vds, gm_id)
    assert got["vgs"] == pytest.approx(vgs, abs=1e-9)
    assert got["id_w"] == pytest.approx(id / W, rel=1e-9)
    assert got["gm_gds"] == pytest.approx(gm_id * (1 + LAMBDA * vds) / LAMBDA, rel=1e-9)
    assert got["ft"] == pytest.approx(gm_id * id / (2 * np.pi * cgg), rel=1e-9)
    assert got["cgg_w"] == pytest.approx(cgg / W, rel=1e-9)


def test_between_points(synthetic):
    l, vds, vgs = 0.13e-6, 0.45, 0.555
    id, gm_id = model(vgs, l, vds)
    got = synthetic.lookup(l, vds, gm_id)
    assert got["vgs"] == pytest.approx(vgs, abs=2e-4)
    assert got["id_w"] == pytest.approx(id / W, rel=2e-3)

    back = synthetic.at_vgs(l, vds, vgs)
    assert back["id_w"] == pytest.approx(id / W, rel=2e-3)
    assert back["gm_id"] == pytest.approx(gm_id, rel=2e-3)


def test_path_and_axes(tmp_path):
    write(tmp_path / "dev_ss_cold.npz")
    loaded = table("dev", "ss_cold", root=tmp_path)
    short = loaded.at_vgs(0.13e-6, 0.3, 0.8)["id_w"]
    long = loaded.at_vgs(1e-6, 0.3, 0.8)["id_w"]
    high = loaded.at_vgs(0.13e-6, 0.6, 0.8)["id_w"]
    assert short / long > 7
    assert high / short == pytest.approx(1.6 / 1.3, rel=1e-9)


def test_out_of_range(synthetic):
    peak = model(0.0, 0.5e-6, 0.3)[1]
    floor = model(1.2, 0.5e-6, 0.3)[1]
    for gm_id in (peak * 1.01, floor * 0.99):
        with pytest.raises(TableError, match="outside"):
            synthetic.lookup(0.5e-6, 0.3, gm_id)
    with pytest.raises(TableError, match="not in the table"):
        synthetic.lookup(0.35e-6, 0.3, 10)
    with pytest.raises(TableError, match="VDS"):
        synthetic.lookup(0.5e-6, 0.1, 10)


def test_missing_file(tmp_path):
    with pytest.raises(TableError, match="no such table"):
        Table(tmp_path / "absent.npz")


def test_missing_vector(tmp_path):
    with pytest.raises(TableError, match="missing vectors cgg"):
        Table(write(tmp_path / "dev_tt.npz", drop=("cgg",)))


def test_truncated_and_garbled(tmp_path):
    path = write(tmp_path / "dev_tt.npz")
    whole = path.read_bytes()
    path.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(TableError, match="not a readable table"):
        Table(path)

    path.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(TableError, match="not a readable table"):
        Table(path)
