import numpy as np
import scipy.sparse as sp
import scipy.sparse.linalg as spla


def ramp_response(G, C, outputs, driver_resistance, rise, stop, step):
    """Trapezoidal transient of a net whose node 0 is driven through a resistor by a 0 to 1 ramp.

    outputs is a matrix whose rows pick the observed voltages from the state. Returns the time
    points and the observed waveforms, one row an output.
    """
    size = G.shape[0]
    source = np.zeros(size)
    source[0] = 1.0 / driver_resistance
    if sp.issparse(G):
        drive = sp.csr_matrix(([1.0 / driver_resistance], ([0], [0])), shape=(size, size))
        G = sp.csc_matrix(G + drive)
        C = sp.csc_matrix(C)
        factor = spla.splu(sp.csc_matrix(G + 2.0 / step * C)).solve
    else:
        G = np.array(G, dtype=float)
        G[0, 0] += 1.0 / driver_resistance
        C = np.array(C, dtype=float)
        lu = np.linalg.inv(G + 2.0 / step * C)
        factor = lambda rhs: lu @ rhs
    times = np.arange(0.0, stop + step / 2, step)
    inputs = np.clip(times / rise, 0.0, 1.0)
    state = np.zeros(size)
    observed = np.zeros((outputs.shape[0], times.size))
    for index in range(1, times.size):
        rhs = source * (inputs[index] + inputs[index - 1]) - G @ state + (2.0 / step) * (C @ state)
        state = factor(rhs)
        observed[:, index] = outputs @ state
    return times, observed


def forced_response(G, C, outputs, swing, rise, stop, step):
    """Trapezoidal transient with node 0 forced to a 0 to swing ramp; outputs pick from [v0, rest]."""
    dense = not sp.issparse(G)
    G = sp.csc_matrix(G)
    C = sp.csc_matrix(C)
    G_rest, G_drive = G[1:, 1:], G[1:, 0].toarray().ravel()
    C_rest, C_drive = C[1:, 1:], C[1:, 0].toarray().ravel()
    system = G_rest + 2.0 / step * C_rest
    solve = (lambda rhs, lu=np.linalg.inv(system.toarray()): lu @ rhs) if dense else spla.splu(sp.csc_matrix(system)).solve
    times = np.arange(0.0, stop + step / 2, step)
    drive = swing * np.clip(times / rise, 0.0, 1.0)
    state = np.zeros(G.shape[0] - 1)
    observed = np.zeros((outputs.shape[0], times.size))
    for index in range(1, times.size):
        now, before = drive[index], drive[index - 1]
        rhs = (2.0 / step) * (C_rest @ state) - G_rest @ state - G_drive * (now + before) \
            - C_drive * (2.0 / step) * (now - before)
        state = solve(rhs)
        observed[:, index] = outputs @ np.concatenate(([now], state))
    return times, observed


def ramp_responses(Gs, Cs, outputs, driver_resistance, rise, stop, step):
    """ramp_response of many dense models of one size at once, Gs and Cs stacked as (points, size, size).

    Returns the time points and the observed waveforms as (points, outputs, times).
    """
    Gs = np.array(Gs, dtype=float)
    Cs = np.asarray(Cs, dtype=float)
    if Gs.ndim != 3 or Gs.shape != Cs.shape or Gs.shape[1] != Gs.shape[2]:
        raise ValueError(f"stacks of shape {Gs.shape} and {Cs.shape} are not square matrices of one size")
    Gs[:, 0, 0] += 1.0 / driver_resistance
    inverse = np.linalg.inv(Gs + 2.0 / step * Cs)

    # the trapezoidal step as one matrix a point
    advance = inverse @ (2.0 / step * Cs - Gs)
    drive = inverse[:, :, 0] / driver_resistance
    times = np.arange(0.0, stop + step / 2, step)
    inputs = np.clip(times / rise, 0.0, 1.0)
    state = np.zeros(Gs.shape[:2])
    observed = np.zeros((Gs.shape[0], outputs.shape[0], times.size))
    for index in range(1, times.size):
        state = np.einsum("pij,pj->pi", advance, state) + drive * (inputs[index] + inputs[index - 1])
        observed[:, :, index] = state @ outputs.T
    return times, observed
