"""Study sweep: runs cases in parallel through run.py and writes their records to one JSON file."""

import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run  # noqa: E402


def sweep(cases, folder, workers, output, reuse=False):
    """Run each case (run.run's arguments, a name and the figures it must print), and fail on a
    failed run or a missing figure."""
    folder = Path(folder)
    study = Path(__file__).resolve().parent
    records = []

    def one(case):
        arguments = {key: value for key, value in case.items() if key not in ("name", "expect")}
        arguments["deck"] = str(study / arguments["deck"])
        record = run.run(folder=folder / case["name"], reuse=reuse, **arguments)
        record["name"] = case["name"]
        missing = [figure for figure in case.get("expect", []) if figure not in record["figures"]]
        if missing:
            record["status"] = "failed"
            record["missing"] = missing
        print(f"sweep: {case['name']} {record['status']} in {record['seconds']} s", flush=True)
        return record

    with ThreadPoolExecutor(max_workers=workers) as pool:
        records = list(pool.map(one, cases))

    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(json.dumps(records, indent=1))
    failed = [record["name"] for record in records if record["status"] != "ok"]
    print(f"sweep: {len(records) - len(failed)} of {len(records)} runs ok, wrote {output}")
    if failed:
        print("sweep: failed runs: " + " ".join(failed))
    return records, failed
