from eftune.errors import ToolError

# a straight ramp spends 60 % of its time between 20 and 80 %
FULL_RAMP = 1 / 0.6


class Wave:
    """The PWL of one input, built edge by edge; levels are 0 or 1, times in s."""

    def __init__(self, name, level=0):
        self.name = name
        self.points = [(0.0, level)]

    @property
    def level(self):
        return self.points[-1][1]

    @property
    def end(self):
        return self.points[-1][0]

    def edge(self, middle, level, transition):
        """A ramp to level whose 50 % point is at middle; transition is its 20 to 80 % time."""
        if level == self.level:
            return
        half = transition * FULL_RAMP / 2
        self._append(middle - half, self.level)
        self._append(middle + half, level)

    def pulse(self, middle, width, transition):
        """A pulse away from the present level and back, width apart at 50 %.

        A pulse narrower than its own ramp becomes a triangle that turns back before it
        reaches the rail, so that the search can go down to any width."""
        full = transition * FULL_RAMP
        if width <= 0:
            return
        if width >= full:
            self.edge(middle, 1 - self.level, transition)
            self.edge(middle + width, 1 - self.level, transition)
            return
        start = self.level
        peak = 0.5 + width / (2 * full)
        top = start + (peak if start == 0 else -peak)
        self._append(middle - full / 2, start)
        self._append(middle + width / 2, top)
        self._append(middle + width + full / 2, start)

    def _append(self, time, level):
        if time < self.end - 1e-15:
            raise ToolError(f"{self.name}: an edge at {time * 1e9:.4f} ns comes before the last "
                            f"one at {self.end * 1e9:.4f} ns")
        if time <= self.end:
            time = self.end + 1e-15
        self.points.append((time, level))

    def pwl(self, vdd):
        values = []
        for time, level in self.points:
            values += [time, level * vdd]
        return values
