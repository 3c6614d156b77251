"""EVM of a long OFDM record through the model whose tables a sign-off run exported."""

import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.model import OFDM_SEED, ofdm_through_model  # noqa: E402
from measure import MeasureError, print_figures  # noqa: E402
from measure import model, ofdm  # noqa: E402

WORK = ROOT / "build" / "evm_long"


def main(argv):
    if len(argv) != 2:
        print("usage: evm_long.py RUN_MODEL_FOLDER SYMBOLS", file=sys.stderr)
        return 2
    tables = Path(argv[0]) / model.TABLES_FILE
    try:
        symbols = int(argv[1])
        if not tables.is_file():
            raise MeasureError(f"{tables}: tables file not found")
        if WORK.exists():
            shutil.rmtree(WORK)
        WORK.mkdir(parents=True)
        shutil.copy(tables, WORK / model.TABLES_FILE)
        model.build(WORK)
        record = ofdm.make_record(seed=OFDM_SEED, symbols=symbols)
        out, output_dbm, _ = ofdm_through_model(WORK, record)
        evm = ofdm.evm_pct(record, out)
    except (MeasureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"* model from {tables.read_text().splitlines()[0].removeprefix('// ')}")
    print_figures({"evm_pct": evm, "ofdm_output_dbm": output_dbm, "ofdm_symbols": symbols})
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
