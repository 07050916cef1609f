* Parallel-parallel inductive link, Fig. 3 of "A Low-Power, Wireless, Capacitive
* Sensing Frontend Based on a Self-Oscillating Inductive Link" (Section II-B).
* Ideal elements: this is a bench part, never part of a cell.
.subckt {{ name }} p n
* PRIMARY
l1 p primary {{ l1 }}
r1 primary n {{ r1 }}
c1 p n {{ c1 }}

* SECONDARY
* Its return is node 0. That is the secondary's only galvanic connection, so
* it carries no current and only gives the operating point a reference.
l2 secondary_top secondary {{ l2 }}
r2 secondary 0 {{ r2 }}
c2 secondary_top 0 {{ c2 }}

k12 l1 l2 {{ k }}
.ends {{ name }}
