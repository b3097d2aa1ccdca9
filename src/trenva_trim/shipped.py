import json
from dataclasses import dataclass
from importlib import resources

from .law import CODE_MAX, CODE_MIN, Coefficients, TrimError, require_fields
from .modes import SlopeLine

PACKAGE_FILE = "coefficients.json"


@dataclass(frozen=True)
class Shipped:
    coefficients: Coefficients
    default_code: int
    line: SlopeLine
    generated_by: str

    def __post_init__(self):
        if not isinstance(self.generated_by, str) or not self.generated_by.strip():
            raise TrimError("generated_by must name the generator")
        code = self.default_code
        if isinstance(code, bool) or not isinstance(code, int) or not CODE_MIN <= code <= CODE_MAX:
            raise TrimError(f"default_code must be a code in {CODE_MIN}..{CODE_MAX}, got {code!r}")

    def to_json(self):
        # flat, so that the file also serves as a coefficients file
        return {
            "generated_by": self.generated_by,
            **self.coefficients.to_json(),
            "default_code": self.default_code,
            "one_temperature": self.line.to_json(),
        }

    @classmethod
    def from_json(cls, data):
        require_fields(data, ("generated_by", "default_code", "one_temperature"), "the trim data", "lack")
        return cls(
            coefficients=Coefficients.from_json(data),
            default_code=data["default_code"],
            line=SlopeLine.from_json(data["one_temperature"]),
            generated_by=data["generated_by"],
        )


def parse(text, name):
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise TrimError(f"{name} is not valid JSON: {error}") from None
    try:
        return Shipped.from_json(data)
    except TrimError as error:
        raise TrimError(f"{name}: {error}") from None


def read(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise TrimError(f"cannot read trim data {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise TrimError(f"trim data {path} is not text") from None
    return parse(text, str(path))


def load():
    source = resources.files(__package__).joinpath(PACKAGE_FILE)
    try:
        text = source.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError):
        raise TrimError(f"the package holds no readable {PACKAGE_FILE}: run make coefficients") from None
    return parse(text, f"the package's {PACKAGE_FILE}")
