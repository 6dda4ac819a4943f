"""A primitive drawn and written as the test cells do it, or refused before anything is written."""

import pytest

from alrik import ParameterError


def build(primitive, tmp_path, *args, **settings):
    result = primitive(*args, **settings)
    result.write_gds(tmp_path / "cell.gds")
    result.write_spice(tmp_path / "cell.spice")
    return result


def refused(primitive, tmp_path, parameter, words, *args, **settings):
    """A ParameterError that names `parameter` and holds every one of `words`, with no file written."""
    with pytest.raises(ParameterError) as error:
        build(primitive, tmp_path, *args, **settings)
    assert error.value.parameter == parameter
    for word in words:
        assert word in str(error.value)
    assert list(tmp_path.iterdir()) == []
