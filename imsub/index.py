"""Box grid index."""

from collections import defaultdict

BUCKET = 4000


def touch(a, b):
    """True when two boxes (left, bottom, right, top) overlap or touch."""
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def overlap(a, b):
    """True when two boxes share area."""
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


class GridIndex:
    """Items by the grid buckets that their boxes cover."""

    def __init__(self, bucket=BUCKET):
        self.bucket = bucket
        self.cells = defaultdict(list)
        self.boxes = []

    def span(self, box):
        size = self.bucket
        return (range(box[0] // size, box[2] // size + 1),
                range(box[1] // size, box[3] // size + 1))

    def insert(self, box, item):
        self.boxes.append((box, item))
        columns, rows = self.span(box)
        for i in columns:
            for j in rows:
                self.cells[(i, j)].append(len(self.boxes) - 1)

    def query(self, box):
        """Items whose boxes touch the box, each once, in insertion order."""
        columns, rows = self.span(box)
        found = set()
        for i in columns:
            for j in rows:
                found.update(self.cells.get((i, j), ()))
        return [self.boxes[k][1] for k in sorted(found) if touch(self.boxes[k][0], box)]
