"""Model sweep: one line per finished corner, the corners' tables joined, and a corner without a table."""

from crossings.run import Run
from model import sweep

HEADER = "corner,light_a,status,bw_hz\n"


def fake_simulate(missing=(), failing=(), columns=HEADER):
    def simulate(signoff, config, bench, corner, folder):
        table = folder / "spec" / "sweep" / corner
        table.mkdir(parents=True)
        if corner not in missing:
            status = "ngspice: timestep too small" if corner in failing else "ok"
            (table / "sweep.csv").write_text(columns + f"{corner},1e-10,{status},600\n{corner},2e-8,ok,9000\n")
        (table / f"noise_{corner}_100p.csv").write_text("freq_hz\n1\n")
        (folder / "sim.log").write_text("")
        return Run(bench, corner, folder, 1 if corner in failing else 0, "", 12.0)
    return simulate


def test_corners_joined_and_one_line_each(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sweep.crossings, "simulate", fake_simulate())
    assert sweep.main(["--out", str(tmp_path), "--workers", "2"]) == 0
    lines = (tmp_path / "sweep.csv").read_text().splitlines()
    assert lines[0] == HEADER.strip()
    assert [line.split(",")[0] for line in lines[1:]] == [corner for corner in sweep.corners() for _ in range(2)]
    assert (tmp_path / "noise_tt_100p.csv").exists()
    out = capsys.readouterr().out.splitlines()
    runs = [line for line in out if line.startswith("sweep ")]
    assert sorted(line.split()[1] for line in runs) == sorted(sweep.corners())
    assert all(line.split()[2] == "ok" and line.endswith("12 s") for line in runs)


def test_a_corner_without_its_table_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sweep.crossings, "simulate", fake_simulate(missing={"ss_hot"}))
    assert sweep.main(["--out", str(tmp_path)]) == 1
    assert "failed: ss_hot: no sweep.csv" in capsys.readouterr().out


def test_a_failed_level_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sweep.crossings, "simulate", fake_simulate(failing={"ff_cold"}))
    assert sweep.main(["--out", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "sweep ff_cold  failed (exit 1)" in out
    assert "failed: ff_cold 1e-10 A: ngspice: timestep too small" in out
