import pytest

from ustile.sizing import ldo, mismatch, tables


@pytest.fixture(scope="session")
def sizing(tmp_path_factory):
    """One whole sizing run, shared by the tests that check its figures."""
    work = tmp_path_factory.mktemp("sizing")
    tables.sweep(work / "tables")
    coefficients = mismatch.measure(work / "mismatch")
    result = ldo.size(work, tables.Tables(work / "tables"), coefficients, strict=False)
    return {"result": result, "coefficients": coefficients, "work": work}
