"""Offset spread over mismatch samples"""

import statistics


def postprocess(results, conditions):
    # spread of one corner's samples, by the sample standard deviation
    samples = results["vos_mv"]
    mean = statistics.mean(samples)
    sigma = statistics.stdev(samples)
    return {
        "vos_mv_mean": [mean],
        "vos_mv_sigma": [sigma],
        "vos_mv_mean_minus_3sigma": [mean - 3 * sigma],
        "vos_mv_mean_plus_3sigma": [mean + 3 * sigma],
    }
