"""The characteriser: Liberty figures of one cell at one corner in one ngspice session."""

from eftune.characterise.jobs import EXTRACTED, OUT, Job, plan, run

__all__ = ["EXTRACTED", "OUT", "Job", "plan", "run"]
