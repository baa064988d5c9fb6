# Grid router tests
import pytest

from troic.layout import router

M2, M3 = router.METAL2, router.METAL3


def empty(columns=12, rows=12):
    return router.Grid((0, 0), 600, columns, rows)


def runs_keep_direction(path):
    # True when Metal2 moves only in y and Metal3 only in x.
    for previous, node in zip(path, path[1:]):
        if previous[0] != node[0]:
            assert previous[1:] == node[1:], "a via must not move"
            continue
        dx, dy = node[1] - previous[1], node[2] - previous[2]
        if node[0] == M2 and dx != 0:
            return False
        if node[0] == M3 and dy != 0:
            return False
    return True


def test_two_terminals_join_with_one_bend():
    print("router: joining (1, 1) on Metal2 to (8, 6) on Metal3")
    grid = empty()
    paths = router.route_net(grid, 0, "N", [[(M2, 1, 1)], [(M3, 8, 6)]])
    path = paths[0]
    assert {path[0], path[-1]} == {(M2, 1, 1), (M3, 8, 6)}
    assert runs_keep_direction(path)
    runs, vias = router.segments(path)
    # Five rows up on Metal2, one via, seven columns across on Metal3
    assert len(vias) == 1
    assert sorted(abs(a[1] - b[1]) + abs(a[2] - b[2]) for _, a, b in runs) == [5, 7]


def test_a_net_goes_round_nodes_held_by_another():
    grid = empty()
    # Hold the straight Metal2 column between the terminals for net 1
    for row in range(4, 7):
        grid.claim((M2, 2, row), 1)
    path = router.route_net(grid, 0, "N", [[(M2, 2, 2)], [(M2, 2, 9)]])[0]
    print("router: path round a held column:", path)
    assert all(grid.owner[node] == 0 for node in path)
    assert not any(node in path for node in [(M2, 2, row) for row in range(4, 7)])
    assert runs_keep_direction(path)
    # Round the held nodes: two vias out and two back
    assert len(router.segments(path)[1]) == 4


def test_a_walled_terminal_fails():
    grid = empty()
    # Block every node round (5, 5) on both layers, and its own Metal3 node
    for layer in (M2, M3):
        for column in range(4, 7):
            for row in range(4, 7):
                if (layer, column, row) != (M2, 5, 5):
                    grid.owner[layer, column, row] = router.BLOCKED
    with pytest.raises(router.RouteError, match="no free path"):
        router.route_net(grid, 0, "N", [[(M2, 5, 5)], [(M2, 0, 0)]])


def test_a_net_with_one_terminal_is_refused():
    with pytest.raises(router.RouteError, match="needs two or more"):
        router.route_net(empty(), 0, "N", [[(M2, 1, 1)]])


def test_a_terminal_held_by_another_net_is_refused():
    grid = empty()
    grid.claim((M2, 1, 1), 3)
    with pytest.raises(router.RouteError, match="held"):
        router.route_net(grid, 0, "N", [[(M2, 1, 1)], [(M2, 1, 5)]])


def test_three_terminals_make_one_tree():
    grid = empty()
    terminals = [[(M2, 1, 1)], [(M2, 10, 1)], [(M3, 5, 10)]]
    paths = router.route_net(grid, 0, "N", terminals)
    assert len(paths) == 2
    nodes = {node for path in paths for node in path}
    assert all(terminal[0] in nodes for terminal in terminals)
    # Every later path starts at a terminal and ends on the tree built before it
    tree = {terminals[0][0]}
    for path in paths:
        assert path[-1] in tree
        tree.update(path)


def test_grid_points_and_nodes_agree():
    grid = router.Grid((-1200, 600), 600, 10, 10)
    assert grid.node(M3, 0, 1800) == (M3, 2, 2)
    assert grid.point((M3, 2, 2)) == (0, 1800)
    with pytest.raises(router.RouteError, match="off the routing grid"):
        grid.node(M3, 100, 1800)
    with pytest.raises(router.RouteError, match="outside the routing area"):
        grid.node(M3, 6000, 1800)


def test_block_gives_a_contested_node_to_no_net():
    grid = empty()
    grid.block(M2, (1100, 1100, 1300, 1300), 360, 4)
    assert grid.owner[M2, 2, 2] == 4
    # A second net's shape within reach of the same node blocks it
    grid.block(M2, (1500, 1150, 1600, 1250), 360, 5)
    assert grid.owner[M2, 2, 2] == router.BLOCKED
    # A node more than the reach away stays free
    assert grid.owner[M2, 0, 0] == router.FREE


def test_block_reach_is_measured_from_the_shape():
    grid = empty()
    # A box 360 nm left of node (3, 3) reaches it; one 361 nm away does not
    grid.block(M3, (1000, 1700, 1440, 1900), 360, 1)
    assert grid.owner[M3, 3, 3] == 1
    other = empty()
    other.block(M3, (1000, 1700, 1439, 1900), 360, 1)
    assert other.owner[M3, 3, 3] == router.FREE


def test_segments_split_at_layer_changes():
    path = [(M2, 0, 0), (M2, 0, 1), (M2, 0, 2), (M3, 0, 2), (M3, 1, 2), (M3, 2, 2), (M2, 2, 2), (M2, 2, 3)]
    runs, vias = router.segments(path)
    assert runs == [(M2, (M2, 0, 0), (M2, 0, 2)), (M3, (M3, 0, 2), (M3, 2, 2)), (M2, (M2, 2, 2), (M2, 2, 3))]
    assert vias == [(0, 2), (2, 2)]


def test_copy_is_apart_from_its_grid():
    grid = empty()
    copy = grid.copy()
    copy.claim((M2, 1, 1), 2)
    assert grid.owner[M2, 1, 1] == router.FREE
