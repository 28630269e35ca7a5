"""Table builder"""

import json
import os
import shutil
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from howsize import KIT
from howsize.tables import spice
from howsize.tables import grid, store, sweep

STAMP = "complete.json"


def _sweep_one(device, corner, temperature, folder, kit, kit_version):
    start = time.perf_counter()
    name = grid.table_name(device, corner, temperature)
    run_folder = Path(folder) / "runs" / name
    if run_folder.exists():
        shutil.rmtree(run_folder)
    tables = sweep.run(device, corner, temperature, run_folder, kit)
    store.write(Path(folder) / f"{name}.npz", store.header(device, corner, temperature, kit_version, kit), tables)
    return name, time.perf_counter() - start


def build(folder, jobs=None, kit=KIT, selection=None):
    """Sweep every table in parallel and return the wall time in seconds"""
    folder = Path(folder)
    kit_version = spice.kit_version(kit)
    jobs = jobs or os.cpu_count() or 1
    selection = selection or grid.every_table()
    total = len(selection)

    # drop the stamp first, so that a build cut short is never taken as complete
    (folder / STAMP).unlink(missing_ok=True)
    folder.mkdir(parents=True, exist_ok=True)

    start = time.perf_counter()
    print(f"tables: sweeping {total} corners with -j {jobs}", flush=True)
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(_sweep_one, device, corner, temperature, folder, kit, kit_version)
                   for device, corner, temperature in selection]
        for done, future in enumerate(as_completed(futures), start=1):
            name, seconds = future.result()
            print(f"tables: {done}/{total} corners done ({name}, {seconds:.1f} s)", flush=True)
    elapsed = time.perf_counter() - start

    names = [grid.table_name(*entry) for entry in selection]
    size = sum((folder / f"{name}.npz").stat().st_size for name in names)
    (folder / STAMP).write_text(json.dumps({
        "kit_version": kit_version, "jobs": jobs, "seconds": round(elapsed, 1),
        "bytes": size, "tables": names}, indent=1) + "\n")
    shutil.rmtree(folder / "runs", ignore_errors=True)
    return elapsed, size
