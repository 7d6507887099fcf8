import io
from pathlib import Path

import docutils.core
import pytest

DOC = Path(__file__).resolve().parent.parent / "doc"
DOCUMENTS = ["datasheet.rst", "design_notes.rst", "design_review.rst", "crossings.rst", "performance.rst"]


@pytest.mark.parametrize("name", DOCUMENTS)
def test_document_renders_without_warnings(name, tmp_path):
    # a substitution that figures.rst does not define, or one split over two lines, is an error here
    warnings = io.StringIO()
    docutils.core.publish_file(source_path=str(DOC / name), destination_path=str(tmp_path / "out.html"),
                               writer_name="html", settings_overrides={"report_level": 2, "halt_level": 5,
                                                                        "warning_stream": warnings})
    assert warnings.getvalue() == ""
