import threading

import pytest

from seizecarrier import shared, spice


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """Two benches' run folders in one sign-off run, and a fake ngspice that counts its runs."""
    (tmp_path / "spec" / "model" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "interpolator_sweep" / "tt").mkdir(parents=True)
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n")
    runs = []

    def fake_run(folder, text):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.log").write_text(f"step_deg = {len(runs) + 5}\n")
        runs.append(folder)
        return folder
    monkeypatch.setattr(spice, "run", fake_run)
    return tmp_path, header, runs


def test_a_second_bench_takes_the_first_run(bench, monkeypatch):
    root, header, runs = bench
    text = f"sweep\n.include {header}\n.tran 1p 1n\n"
    monkeypatch.setenv("SIGNOFF_DIR", str(root / "spec" / "interpolator_sweep" / "tt"))
    shared.run(root / "spec" / "interpolator_sweep" / "tt", text)
    monkeypatch.setenv("SIGNOFF_DIR", str(root / "spec" / "model" / "tt"))
    copied = shared.run(root / "spec" / "model" / "tt" / "interpolator_sweep", text)
    assert len(runs) == 1
    assert shared.printed(copied / "run.log") == {"step_deg": "5"}
    assert (root / "shared_runs").is_dir()


def test_a_header_that_differs_beyond_its_comments_is_a_new_run(bench, monkeypatch):
    root, header, runs = bench
    monkeypatch.setenv("SIGNOFF_DIR", str(root / "spec" / "model" / "tt"))
    other = root / "other.spice"
    other.write_text("* tt, another bench\n.param MC_MM_SWITCH=0\n")
    seeded = root / "seeded.spice"
    seeded.write_text("* tt\n.param MC_MM_SWITCH=1\n")
    for number, path in enumerate([header, other, seeded]):
        shared.run(root / f"run_{number}", f"duty\n.include {path}\n")
    assert len(runs) == 2


def test_without_a_signoff_run_every_run_is_made(bench, monkeypatch):
    root, header, runs = bench
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    for number in range(2):
        shared.run(root / f"run_{number}", f"sweep\n.include {header}\n")
    assert len(runs) == 2


def test_benches_at_once_run_the_deck_once(bench, monkeypatch):
    root, header, runs = bench
    monkeypatch.setenv("SIGNOFF_DIR", str(root / "spec" / "model" / "tt"))
    text = f"sweep\n.include {header}\n"
    threads = [threading.Thread(target=shared.run, args=(root / f"run_{number}", text)) for number in range(4)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(runs) == 1
    assert all((root / f"run_{number}" / "run.log").is_file() for number in range(4))


def test_a_failed_run_is_not_kept(bench, monkeypatch):
    root, header, runs = bench
    monkeypatch.setenv("SIGNOFF_DIR", str(root / "spec" / "model" / "tt"))

    def failing(folder, text):
        runs.append(folder)
        raise RuntimeError("ngspice failed")
    monkeypatch.setattr(spice, "run", failing)
    text = f"sweep\n.include {header}\n"
    for number in range(2):
        with pytest.raises(RuntimeError):
            shared.run(root / f"run_{number}", text)
    assert len(runs) == 2
