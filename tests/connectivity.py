"""Connectivity of drawn shapes"""

# Cuts and the layers each joins
CUTS = {
    "licon": {"diff", "tap", "poly", "li1"},
    "mcon": {"li1", "met1"},
    "via": {"met1", "met2"},
    "via2": {"met2", "met3"},
}
CONDUCTORS = {"diff", "tap", "poly", "li1", "met1", "met2", "met3"}


def touching(first, second):
    """Boxes that share an area or an edge; a shared corner does not join them."""
    across = min(first.right, second.right) - max(first.left, second.left)
    up = min(first.top, second.top) - max(first.bottom, second.bottom)
    return across >= 0 and up >= 0 and across + up > 0


def joined(first, second, conductors=CONDUCTORS, cuts=CUTS):
    """Two (layer, box) shapes that connect: the same conductor touching, or a cut over a layer it joins."""
    (first_layer, first_box), (second_layer, second_box) = first, second
    if first_layer in conductors and first_layer == second_layer:
        return touching(first_box, second_box)
    if first_layer in cuts and second_layer in cuts[first_layer]:
        return first_box.overlaps(second_box)
    if second_layer in cuts and first_layer in cuts[second_layer]:
        return first_box.overlaps(second_box)
    return False


def reach(shapes, start, conductors=CONDUCTORS, cuts=CUTS):
    """The indices of every shape joined to the start indices through conductors and cuts."""
    seen = set(start)
    queue = list(start)
    while queue:
        index = queue.pop()
        for other, shape in enumerate(shapes):
            if other not in seen and joined(shapes[index], shape, conductors, cuts):
                seen.add(other)
                queue.append(other)
    return seen
