# Yield flow

The OTA is to be sized by a genetic search that counts yield as an objective, with Monte Carlo spent only on a few representatives of each generation, after the FUZYE paper (fuzzy c-means based yield estimation, Section III). This note covers the flow's arithmetic in sizing/, which drives no simulator yet. It clusters a generation's feasible candidates, picks a representative in each cluster, turns the representatives' Monte Carlo samples into a yield for every candidate, and gives the figures that the paper uses to judge the method. Connecting it to ngspice and the search is the next step.

Each figure below names its run in brackets. The runs are listed at the end.

## Steps

| step | rule | where |
|---|---|---|
| normalisation | every design variable to [0, 1] by its declared range, in double | fcm::normalise |
| seeding | k-means++ from a fixed seed with its own Park-Miller generator, so no other use of rand() moves it | fcm::seed |
| clustering | fuzzy c-means, m = 2 by default, to a centre shift under 1e-10 or 300 iterations | fcm::fuzzy |
| memberships | u_ij from ln d_ij relative to the nearest centre. A point on one or more centres shares 1 equally among them | fcm::memberships |
| cluster count | from 1 upwards while each added cluster lowers J_m by at least 0.05 of J_1, up to floor(sqrt(N)). A count whose centres run together adds no cluster | fcm::cluster |
| allocation | each candidate to its highest membership, ties to the lowest index, empty clusters dropped | fcm::allocate |
| representative | best candidate on one nominal objective, or the one nearest the cluster's ideal point of two objectives scaled to [0, 1] over all clustered candidates. Ties to the lowest index | select::representatives |
| yield of a representative | Y = n_ok / N (eq. 3), var = Y (1 - Y) / (N - 1) (eq. 4) | estimate::yield, estimate::variance |
| yield of the others | memberships with the representatives as centres, each representative held at 1 in its own cluster (eq. 6), and Y_i = sum_j u_ij Y_j (eq. 7) | estimate::memberships, estimate::weighted |
| figures of the method | RMS error against full Monte Carlo (eq. 8), reduction rate 1 - runs / full runs (eq. 12) | estimate::rms, estimate::reduction |

The k-means comparison uses the same seeding, count rule, allocation and representative rule on crisp clusters, and every member takes its representative's yield.

The cluster count departs from a literal reading of "relative drop". Taken against the previous cost, the drop never stops the count before the cap at m = 2, because c coinciding centres divide J_m by c. Adding a centre then lowers the cost by 1/c whether or not the data hold another cluster, which is at least 0.05 up to c = 20. Taken against J_1, the drop stops the count once the clusters left are small against the population's own scatter, so three separate blobs give three clusters (tests/test_fcm.py).

## Fuzziness in fifteen variables

With m = 2 and fifteen variables, fuzzy c-means does not find clusters in a population without strong structure. On 64 uniform points all centres converge to one point, within 1e-9 for m = 2, 1.8 and 1.5 [F2]. The memberships are then equal to rounding, and allocation would split the population 31 to 33 on rounding noise alone, so a count whose centres lie within 1e-6 of each other in normalised units is taken as no new cluster. At m = 1.3, 1.2 and 1.1 the centres stay 0.12 to 0.76 apart and the count rises to 3 or 4 [F2]. These runs stop at the 300-iteration limit for m = 1.3 and 1.2, with the centres still moving by more than 1e-10. tests/test_fcm.py shows the same collapse in its numpy reference, from the same seeds, on another uniform population.

## Command line

`tclsh sizing/fcm.tcl MODE` reads one JSON object on standard input and prints one on standard output. Bad input (a missing key, a NaN or infinite value, a ragged row, m <= 1, a value outside its range, an index out of range) ends with a message on standard error and status 1.

| mode | input | output |
|---|---|---|
| memberships | m, data, centres | u |
| seed | data, count, seed | indices |
| cluster | data, ranges; m, seed, method (fuzzy or kmeans), objectives and senses if representatives are wanted | count, costs, centres, u, allocation, clusters, representatives |
| allocate | u | allocation, clusters |
| select | objectives, senses, clusters | representatives |
| estimate | data, ranges, representatives, passes (0 or 1 per sample of each representative); m, allocation for crisp clusters, full | yield, variance, u, estimate, reduction, rms_error |

## Design variables

sizing/variables.tcl declares the ranges over which the search may size the OTA's signal path. Matched devices take one variable for both sides, and finger steps follow the primitives: the two-row pair in eights, the load pair in fours, the tail mirror in twos, and the cascodes in fours so that the bias replicas take whole even halves. Widths and lengths step by 10 nm, on the kit's 5 nm grid. The hand sizes of designs/ota_sizes.tcl lie on these grids and inside these ranges (tests/test_estimate.py). The CMFB capacitors and switches, the bias mirrors and the bias cell's drop devices are not variables of the search.

| device | fingers | width (um) | length (um) |
|---|---|---|---|
| pair | 8 to 32, step 8 | 0.5 to 4 | 0.5 to 4 |
| tail | 2 to 8, step 2 | 0.5 to 4 | 0.5 to 4 |
| casn | 4 to 12, step 4 | 0.5 to 4 | 0.15 to 2 |
| casp | 4 to 12, step 4 | 0.5 to 5 | 0.15 to 2 |
| load | 4 to 12, step 4 | 0.5 to 5 | 0.5 to 4 |

## Checks

- Memberships against a direct numpy computation, u_ij = 1 / sum_s (d_ij / d_is)^(2/(m-1)), at m = 1.5, 2 and 3 on N = 1, 2, 3 and 6 with one to three centres, within 1e-12. At m = 1.01 they agree within 1e-9 and are crisp within 1e-12. At m = 1.0001, where the direct formula overflows, they are exactly 0 and 1.
- A point on a centre, a point on two equal centres, and the converged centres and J_m against a numpy fuzzy c-means started from the same k-means++ seeds (within 1e-9).
- Hand calculations in tests/test_estimate.py: 38 of 40 samples give Y = 0.95 and a variance of 0.95 x 0.05 / 39, a candidate at 0.25 between representatives at 0 and 1 has u = 0.9 and 0.1 and so a yield of 0.9 Y_1 + 0.1 Y_2, and 7 representatives of 64 give a reduction rate of 1 - 7/64. The RMS error is checked on a four-candidate case.
- Representatives with unequal values in both orders, for one objective and for two, with a minimised objective, flat objectives and ties.

## Faults

| fault | patch | caught by |
|---|---|---|
| membership exponent inverted, d^-((m-1)/2) in place of d^-(2/(m-1)) | tests/faults/membership_exponent.patch | `make sizing-test`, the numpy membership cases |
| worst candidate picked | tests/faults/worst_candidate.patch | `make sizing-test`, the representative cases |

Both are [[fault]] entries of signoff/ota.toml, and signoff reports both caught.

## A first measurement on a synthetic population

The population is 64 candidates of the fifteen declared variables, each put on its grid. The known yield is a logistic function of the mean of four normalised variables (pair length and fingers, tail length, load length), 1 / (1 + exp(-10 (s - 0.35))), and every candidate draws 40 Bernoulli samples of it from a fixed seed. Its full Monte Carlo figure is the mean of those 40 samples. The nominal objectives are a FoM that falls with the pair and tail lengths and a gain that rises with the cascode, load and pair lengths, and the representatives are chosen by their ideal point. Generation 0 is uniform, and each later one moves every candidate a quarter of the way to a target drifting towards short pair and tail lengths, with a normal step of 0.06 per variable. All candidates count as feasible.

The table gives, per generation, the mean known yield, the spread of the full figures about their mean (sd), the RMS distance of the population from its mean in normalised units, and for each method the Monte Carlo runs spent and the RMS error against the full figure (eq. 8) [F1]. The last column is FUZYE at m = 2 clustering only the four variables that the yield is made of, as a control.

| gen | mean yield | sd | spread | FUZYE m = 2 | | FUZYE m = 1.2 | | k-means | | control | |
|---|---|---|---|---|---|---|---|---|---|---|---|
| | | | | runs | RMS | runs | RMS | runs | RMS | runs | RMS |
| 0 | 0.774 | 0.213 | 1.195 | 1 | 0.233 | 4 | 0.219 | 3 | 0.243 | 4 | 0.230 |
| 1 | 0.798 | 0.174 | 0.925 | 1 | 0.217 | 4 | 0.209 | 3 | 0.251 | 4 | 0.140 |
| 2 | 0.787 | 0.150 | 0.703 | 1 | 0.216 | 4 | 0.156 | 4 | 0.204 | 5 | 0.130 |
| 3 | 0.775 | 0.143 | 0.561 | 1 | 0.143 | 3 | 0.153 | 3 | 0.180 | 5 | 0.107 |
| 4 | 0.769 | 0.103 | 0.463 | 1 | 0.105 | 4 | 0.104 | 3 | 0.108 | 5 | 0.114 |
| 5 | 0.712 | 0.126 | 0.438 | 1 | 0.156 | 4 | 0.168 | 2 | 0.213 | 5 | 0.119 |
| 6 | 0.685 | 0.145 | 0.426 | 1 | 0.149 | 4 | 0.146 | 4 | 0.199 | 4 | 0.127 |
| 7 | 0.642 | 0.149 | 0.401 | 1 | 0.150 | 4 | 0.145 | 3 | 0.148 | 4 | 0.118 |
| 8 | 0.635 | 0.154 | 0.373 | 1 | 0.178 | 4 | 0.134 | 4 | 0.147 | 4 | 0.125 |
| 9 | 0.593 | 0.145 | 0.375 | 2 | 0.144 | 3 | 0.141 | 3 | 0.143 | 4 | 0.145 |

| method | Monte Carlo runs of 640 | reduction rate (eq. 12) | RMS yield error (eq. 8) | mean error |
|---|---|---|---|---|
| FUZYE, m = 2 | 11 | 98.3 % | 0.173 | +0.039 |
| FUZYE, m = 1.2 | 38 | 94.1 % | 0.161 | -0.015 |
| k-means | 32 | 95.0 % | 0.189 | +0.001 |
| FUZYE, m = 2, four yield variables (control) | 44 | 93.1 % | 0.140 | +0.002 |

The 40-sample figures themselves lie 0.067 RMS from the known yield [F1].

The paper reports an 89 % reduction at 3.05e-2 RMS error for its amplifier. Here every method saves more runs and errs 4.6 to 6.2 times more. Clustering on all fifteen variables does little better than giving every candidate the population's mean yield, whose error is the sd column: each such method errs at least as much as sd in seven or more generations of ten, and at most 0.021 less in the others. FUZYE at m = 2 finds one cluster in nine of ten generations, because its centres run together in fifteen variables (see above), so every candidate takes one representative's yield. At m = 1.2 and with k-means the clusters are real but follow all fifteen variables, eleven of which do not bear on this yield, and the control that clusters on the four yield variables errs less than sd in seven generations. Two readings follow for the flow on ngspice. Its clusters will be no better than the way the design variables bear on yield, so the real measurement must be made on our own amplifier before any reduction rate is counted on. And at m = 2 the method needs a population concentrated enough to hold clusters in fifteen variables, which a late generation of the search may give and an early one will not. This population is our own construction, and the paper's error comes from a genetic search on an amplifier, so neither figure predicts the other.

## Runs

| run | command | result |
|---|---|---|
| F1 | `tclsh study/yield_synthetic/synthetic.tcl` (about 20 s) | study/yield_synthetic/results.txt |
| F2 | `tclsh study/yield_synthetic/fuzziness.tcl` (about 9 s) | study/yield_synthetic/fuzziness.txt |
