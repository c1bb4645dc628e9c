"""The one geometry list that both writers read, in nm."""
from dataclasses import dataclass, field

from agdomi.layout.layers import LABELS, LayerError, layer


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        layer(self.layer)
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty {self.layer} rectangle {self.box}")
        for value in self.box:
            if value % 5:
                raise ValueError(f"{self.layer} rectangle {self.box} is off the 5 nm grid")

    @property
    def box(self):
        return (self.x0, self.y0, self.x1, self.y1)


@dataclass(frozen=True)
class Label:
    layer: str
    text: str
    box: tuple
    port: int
    use: str          # signal, power or ground
    direction: str    # input, output or bidirectional
    abutment: bool = False

    def __post_init__(self):
        if self.layer not in LABELS:
            raise LayerError(f"unknown label layer {self.layer!r}")


@dataclass
class Layout:
    name: str
    width: int
    height: int
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    properties: dict = field(default_factory=dict)

    def add(self, layer_name, x0, y0, x1, y1):
        self.shapes.append(Rect(layer_name, x0, y0, x1, y1))


def subtract(box, cutters):
    """Pieces of box outside every cutter, as rectangles."""
    pieces = [box]
    for cx0, cy0, cx1, cy1 in cutters:
        remaining = []
        for x0, y0, x1, y1 in pieces:
            if cx0 >= x1 or cx1 <= x0 or cy0 >= y1 or cy1 <= y0:
                remaining.append((x0, y0, x1, y1))
                continue
            if cy0 > y0:
                remaining.append((x0, y0, x1, cy0))
            if cy1 < y1:
                remaining.append((x0, cy1, x1, y1))
            top, bottom = min(y1, cy1), max(y0, cy0)
            if cx0 > x0:
                remaining.append((x0, bottom, cx0, top))
            if cx1 < x1:
                remaining.append((cx1, bottom, x1, top))
        pieces = remaining
    return pieces


def merge(boxes):
    """Non-overlapping rectangles covering the union of boxes, cut into vertical slabs."""
    edges = sorted({x for box in boxes for x in (box[0], box[2])})
    slabs = []
    for left, right in zip(edges, edges[1:]):
        spans = sorted((b[1], b[3]) for b in boxes if b[0] <= left and b[2] >= right)
        joined = []
        for y0, y1 in spans:
            if joined and y0 <= joined[-1][1]:
                joined[-1][1] = max(joined[-1][1], y1)
            else:
                joined.append([y0, y1])
        slabs.append((left, right, [tuple(span) for span in joined]))
    result, open_spans = [], {}
    for left, right, spans in slabs:
        current = {}
        for span in spans:
            start = open_spans.pop(span, left)
            current[span] = start
        for (y0, y1), start in open_spans.items():
            result.append((start, y0, left, y1))
        open_spans = {span: start for span, start in current.items()}
        last = right
    for (y0, y1), start in open_spans.items():
        result.append((start, y0, last, y1))
    return result
