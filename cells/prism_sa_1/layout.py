"""Layout of prism_sa_1: the generator of prism_sadfe_1, without M1 and M2."""

from prism.layout import build


def draw():
    return build.generator("prism_sadfe_1").draw("prism_sa_1", feedback=False)
