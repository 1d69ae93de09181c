// CP-SAT model writer

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;

/// An integer or Boolean variable of a model, by its index.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Var(usize);

/// A Boolean variable or its negation, numbered as CP-SAT numbers literals.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Lit(i64);

impl Var {
    pub fn lit(self) -> Lit {
        Lit(self.0 as i64)
    }

    pub fn not(self) -> Lit {
        Lit(-(self.0 as i64) - 1)
    }
}

impl Lit {
    pub fn not(self) -> Lit {
        Lit(-self.0 - 1)
    }

    pub fn var(self) -> Var {
        Var(if self.0 >= 0 { self.0 as usize } else { (-self.0 - 1) as usize })
    }

    pub fn positive(self) -> bool {
        self.0 >= 0
    }

    /// Whether the literal is true under the values.
    pub fn truth(&self, value: &dyn Fn(Var) -> i64) -> bool {
        (value(self.var()) != 0) == self.positive()
    }

    /// The literal as a 0/1 expression: its variable, or one less its variable.
    pub fn expr(self) -> Expr {
        if self.0 >= 0 {
            Expr::var(Var(self.0 as usize))
        } else {
            Expr::constant(1).term(-1, Var((-self.0 - 1) as usize))
        }
    }
}

impl From<Var> for Lit {
    fn from(var: Var) -> Lit {
        var.lit()
    }
}

/// A linear expression: a sum of variables times coefficients, plus a constant.
#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Expr {
    terms: Vec<(Var, i64)>,
    offset: i64,
}

impl Expr {
    pub fn constant(value: i64) -> Expr {
        Expr { terms: Vec::new(), offset: value }
    }

    pub fn var(var: Var) -> Expr {
        Expr { terms: vec![(var, 1)], offset: 0 }
    }

    pub fn sum(vars: &[Var]) -> Expr {
        Expr { terms: vars.iter().map(|var| (*var, 1)).collect(), offset: 0 }
    }

    pub fn term(mut self, coefficient: i64, var: Var) -> Expr {
        self.terms.push((var, coefficient));
        self
    }

    pub fn plus(mut self, value: i64) -> Expr {
        self.offset += value;
        self
    }

    pub fn add(mut self, other: &Expr, scale: i64) -> Expr {
        self.terms.extend(other.terms.iter().map(|(var, coefficient)| (*var, coefficient * scale)));
        self.offset += other.offset * scale;
        self
    }

    /// The same sum with repeated variables merged and zero coefficients dropped, so that CP-SAT reads it.
    fn merged(&self) -> Expr {
        let mut sums: BTreeMap<Var, i64> = BTreeMap::new();
        for (var, coefficient) in &self.terms {
            *sums.entry(*var).or_default() += coefficient;
        }
        Expr { terms: sums.into_iter().filter(|(_, coefficient)| *coefficient != 0).collect(), offset: self.offset }
    }

    fn text(&self) -> String {
        let merged = self.merged();
        let vars: Vec<String> = merged.terms.iter().map(|(var, _)| var.0.to_string()).collect();
        let coefficients: Vec<String> = merged.terms.iter().map(|(_, coefficient)| coefficient.to_string()).collect();
        let mut out = format!("vars: [{}] coeffs: [{}]", vars.join(", "), coefficients.join(", "));
        if merged.offset != 0 {
            write!(out, " offset: {}", merged.offset).unwrap();
        }
        out
    }
}

/// What a constraint requires.
#[derive(Clone, Debug)]
enum Body {
    Linear(Expr, i64, i64),
    Any(Vec<Lit>),
    All(Vec<Lit>),
    ExactlyOne(Vec<Lit>),
    AllDifferent(Vec<Expr>),
    Maximum(Expr, Vec<Expr>),
    Circuit(Vec<(usize, usize, Lit)>),
}

#[derive(Clone, Debug)]
struct Constraint {
    name: String,
    enforced: Vec<Lit>,
    body: Body,
}

/// A model in CP-SAT's text format (a CpModelProto in protobuf text), with named variables and, where the caller
/// names them, named constraints.
pub struct Model {
    title: String,
    variables: Vec<(String, i64, i64)>,
    names: BTreeMap<String, Var>,
    constraints: Vec<Constraint>,
    objective: Option<Expr>,
    enumerated: Vec<Var>,
    hints: BTreeMap<Var, i64>,
    feasible: bool,
    /// Name of the next constraint, and whether every constraint must have one.
    label: Option<String>,
    named: bool,
}

fn literals(list: &[Lit]) -> String {
    list.iter().map(|lit| lit.0.to_string()).collect::<Vec<_>>().join(", ")
}

fn linear_text(expr: &Expr, low: i64, high: i64) -> String {
    let merged = expr.merged();
    let (low, high) = (low.saturating_sub(merged.offset), high.saturating_sub(merged.offset));
    let vars: Vec<String> = merged.terms.iter().map(|(var, _)| var.0.to_string()).collect();
    let coefficients: Vec<String> = merged.terms.iter().map(|(_, coefficient)| coefficient.to_string()).collect();
    format!("linear {{ vars: [{}] coeffs: [{}] domain: [{low}, {high}] }}", vars.join(", "), coefficients.join(", "))
}

impl Body {
    fn text(&self) -> String {
        match self {
            Body::Linear(expr, low, high) => linear_text(expr, *low, *high),
            Body::Any(list) => format!("bool_or {{ literals: [{}] }}", literals(list)),
            Body::All(list) => format!("bool_and {{ literals: [{}] }}", literals(list)),
            Body::ExactlyOne(list) => format!("exactly_one {{ literals: [{}] }}", literals(list)),
            Body::AllDifferent(list) => {
                let exprs: Vec<String> = list.iter().map(|expr| format!("exprs {{ {} }}", expr.text())).collect();
                format!("all_diff {{ {} }}", exprs.join(" "))
            }
            Body::Maximum(target, list) => {
                let exprs: Vec<String> = list.iter().map(|expr| format!("exprs {{ {} }}", expr.text())).collect();
                format!("lin_max {{ target {{ {} }} {} }}", target.text(), exprs.join(" "))
            }
            Body::Circuit(arcs) => {
                let tails: Vec<String> = arcs.iter().map(|arc| arc.0.to_string()).collect();
                let heads: Vec<String> = arcs.iter().map(|arc| arc.1.to_string()).collect();
                let list: Vec<Lit> = arcs.iter().map(|arc| arc.2).collect();
                format!("circuit {{ tails: [{}] heads: [{}] literals: [{}] }}", tails.join(", "), heads.join(", "), literals(&list))
            }
        }
    }

    /// Whether the values keep it; a circuit counts as kept, since no model that is checked holds one.
    fn holds(&self, value: &dyn Fn(Var) -> i64) -> bool {
        let truth = |lit: &Lit| lit.truth(value);
        let sum = |expr: &Expr| expr.terms.iter().map(|(var, coefficient)| coefficient * value(*var)).sum::<i64>() + expr.offset;
        match self {
            Body::Linear(expr, low, high) => (*low..=*high).contains(&sum(expr)),
            Body::Any(list) => list.iter().any(truth),
            Body::All(list) => list.iter().all(truth),
            Body::ExactlyOne(list) => list.iter().filter(|lit| truth(lit)).count() == 1,
            Body::AllDifferent(list) => {
                let values: BTreeSet<i64> = list.iter().map(sum).collect();
                values.len() == list.len()
            }
            Body::Maximum(target, list) => list.iter().map(sum).max() == Some(sum(target)),
            Body::Circuit(_) => true,
        }
    }

    fn vars(&self) -> Vec<Var> {
        let of_lits = |list: &[Lit]| list.iter().map(|lit| lit.var()).collect::<Vec<_>>();
        match self {
            Body::Linear(expr, ..) => expr.terms.iter().map(|(var, _)| *var).collect(),
            Body::Any(list) | Body::All(list) | Body::ExactlyOne(list) => of_lits(list),
            Body::AllDifferent(list) => list.iter().flat_map(|expr| expr.terms.iter().map(|(var, _)| *var)).collect(),
            Body::Maximum(target, list) => std::iter::once(target).chain(list).flat_map(|expr| expr.terms.iter().map(|(var, _)| *var)).collect(),
            Body::Circuit(arcs) => arcs.iter().map(|arc| arc.2.var()).collect(),
        }
    }
}

impl Model {
    pub fn new(title: &str) -> Model {
        Model {
            title: title.to_string(),
            variables: Vec::new(),
            names: BTreeMap::new(),
            constraints: Vec::new(),
            objective: None,
            enumerated: Vec::new(),
            hints: BTreeMap::new(),
            feasible: false,
            label: None,
            named: false,
        }
    }

    /// A new integer variable; a name is given once.
    pub fn int(&mut self, name: &str, low: i64, high: i64) -> Var {
        assert!(low <= high, "the variable {name} has the empty range {low} to {high}");
        let var = Var(self.variables.len());
        let earlier = self.names.insert(name.to_string(), var);
        assert!(earlier.is_none(), "the variable {name} is declared twice");
        self.variables.push((name.to_string(), low, high));
        var
    }

    pub fn boolean(&mut self, name: &str) -> Var {
        self.int(name, 0, 1)
    }

    pub fn find(&self, name: &str) -> Option<Var> {
        self.names.get(name).copied()
    }

    pub fn name(&self, var: Var) -> &str {
        &self.variables[var.0].0
    }

    pub fn len(&self) -> usize {
        self.variables.len()
    }

    /// Variables not held to one value.
    pub fn open(&self) -> usize {
        self.variables.iter().filter(|(_, low, high)| low < high).count()
    }

    /// Hold a variable to one value of its range.
    pub fn fix(&mut self, var: Var, value: i64) {
        let entry = &mut self.variables[var.0];
        assert!(entry.1 <= value && value <= entry.2, "{value} is outside the range of {}", entry.0);
        entry.1 = value;
        entry.2 = value;
    }

    /// Every constraint from now on must be named, and a constraint without a name stops the generator.
    pub fn require_names(&mut self) {
        self.named = true;
    }

    /// Name the next constraint, by its rule, nets and place.
    pub fn at(&mut self, name: String) -> &mut Model {
        self.label = Some(name);
        self
    }

    fn push(&mut self, enforced: &[Lit], body: Body) {
        let name = self.label.take().unwrap_or_default();
        assert!(!self.named || !name.is_empty(), "a constraint of {} has no name: {}", self.title.lines().next().unwrap_or(""), body.text());
        self.constraints.push(Constraint { name, enforced: enforced.to_vec(), body });
    }

    /// low <= expr <= high, where every literal of `enforced` is true.
    pub fn linear(&mut self, enforced: &[Lit], expr: &Expr, low: i64, high: i64) {
        self.push(enforced, Body::Linear(expr.merged(), low, high));
    }

    pub fn at_least(&mut self, enforced: &[Lit], expr: &Expr, low: i64) {
        self.linear(enforced, expr, low, i64::MAX);
    }

    pub fn at_most(&mut self, enforced: &[Lit], expr: &Expr, high: i64) {
        self.linear(enforced, expr, i64::MIN, high);
    }

    pub fn equal(&mut self, enforced: &[Lit], expr: &Expr, value: i64) {
        self.linear(enforced, expr, value, value);
    }

    /// At least one literal is true.
    pub fn any(&mut self, enforced: &[Lit], list: &[Lit]) {
        self.push(enforced, Body::Any(list.to_vec()));
    }

    /// Every literal is true.
    pub fn all(&mut self, enforced: &[Lit], list: &[Lit]) {
        self.push(enforced, Body::All(list.to_vec()));
    }

    pub fn exactly_one(&mut self, list: &[Lit]) {
        self.push(&[], Body::ExactlyOne(list.to_vec()));
    }

    pub fn all_different(&mut self, list: &[Expr]) {
        self.push(&[], Body::AllDifferent(list.to_vec()));
    }

    /// target = the greatest of the expressions.
    pub fn maximum(&mut self, target: &Expr, list: &[Expr]) {
        self.push(&[], Body::Maximum(target.clone(), list.to_vec()));
    }

    /// The true arcs (tail, head, literal) form one circuit through every node.
    pub fn circuit(&mut self, arcs: &[(usize, usize, Lit)]) {
        self.push(&[], Body::Circuit(arcs.to_vec()));
    }

    pub fn minimize(&mut self, expr: Expr) {
        self.objective = Some(expr);
    }

    /// A line added to the title comment.
    pub fn note(&mut self, line: &str) {
        self.title.push('\n');
        self.title.push_str(line);
    }

    /// A value to try first; the solver step may take it or not, and it changes no answer.
    pub fn hint(&mut self, var: Var, value: i64) {
        self.hints.insert(var, value);
    }

    pub fn hinted(&self, var: Var) -> Option<i64> {
        self.hints.get(&var).copied()
    }

    /// The hint by name, taken out of the model so that its text holds none, as JSON; and the names of the
    /// variables that it leaves without a value.
    pub fn take_hint(&mut self) -> (String, Vec<String>) {
        let hints = std::mem::take(&mut self.hints);
        let missing: Vec<String> = (0..self.variables.len()).filter(|index| !hints.contains_key(&Var(*index))).map(|index| self.variables[index].0.clone()).collect();
        let mut out = String::from("{\n");
        let lines: Vec<String> = hints.iter().map(|(var, value)| format!(" \"{}\": {value}", self.name(*var))).collect();
        out.push_str(&lines.join(",\n"));
        out.push_str("\n}\n");
        (out, missing)
    }

    /// The constraints that the hint breaks, by index, where every variable has a value.
    pub fn broken(&self) -> Option<Vec<usize>> {
        if self.hints.len() != self.variables.len() {
            return None;
        }
        let value = |var: Var| self.hints[&var];
        let mut found: Vec<usize> = Vec::new();
        for (index, (_, low, high)) in self.variables.iter().enumerate() {
            if !(*low..=*high).contains(&value(Var(index))) {
                found.push(usize::MAX - index);
            }
        }
        for (index, constraint) in self.constraints.iter().enumerate() {
            if constraint.enforced.iter().all(|lit| lit.truth(&value)) && !constraint.body.holds(&value) {
                found.push(index);
            }
        }
        Some(found)
    }

    /// A broken constraint's name, and the variables that it holds; an index past the constraints is a variable
    /// outside its range.
    pub fn constraint(&self, index: usize) -> (String, Vec<Var>) {
        if index >= self.constraints.len() {
            let var = Var(usize::MAX - index);
            return (format!("domain {}", self.name(var)), vec![var]);
        }
        let constraint = &self.constraints[index];
        let mut vars = constraint.body.vars();
        vars.extend(constraint.enforced.iter().map(|lit| lit.var()));
        (constraint.name.clone(), vars)
    }

    pub fn constraints(&self) -> usize {
        self.constraints.len()
    }

    /// Variables whose values tell one solution from another; the solver step lists every solution at the optimum.
    pub fn enumerate(&mut self, vars: &[Var]) {
        self.enumerated = vars.to_vec();
    }

    /// The solver step takes the first solution found within its limit instead of a proved optimum.
    pub fn accept_feasible(&mut self) {
        self.feasible = true;
    }

    /// The model as text; the end marker is added when it is written.
    pub fn text(&self) -> String {
        let mut out = String::new();
        for line in self.title.lines() {
            writeln!(out, "# {line}").unwrap();
        }
        if !self.enumerated.is_empty() {
            let names: Vec<&str> = self.enumerated.iter().map(|var| self.name(*var)).collect();
            writeln!(out, "# enumerate: {}", names.join(" ")).unwrap();
        }
        if self.feasible {
            writeln!(out, "# accept: feasible").unwrap();
        }
        let first = self.title.lines().next().unwrap_or("").replace(['"', '\\'], "");
        writeln!(out, "name: \"{first}\"").unwrap();
        for (name, low, high) in &self.variables {
            writeln!(out, "variables {{ name: \"{name}\" domain: [{low}, {high}] }}").unwrap();
        }
        for constraint in &self.constraints {
            out.push_str("constraints {");
            if !constraint.name.is_empty() {
                write!(out, " name: \"{}\"", constraint.name.replace(['"', '\\'], "")).unwrap();
            }
            if !constraint.enforced.is_empty() {
                write!(out, " enforcement_literal: [{}]", literals(&constraint.enforced)).unwrap();
            }
            writeln!(out, " {} }}", constraint.body.text()).unwrap();
        }
        if let Some(objective) = &self.objective {
            let merged = objective.merged();
            let vars: Vec<String> = merged.terms.iter().map(|(var, _)| var.0.to_string()).collect();
            let coefficients: Vec<String> = merged.terms.iter().map(|(_, coefficient)| coefficient.to_string()).collect();
            write!(out, "objective {{ vars: [{}] coeffs: [{}]", vars.join(", "), coefficients.join(", ")).unwrap();
            if merged.offset != 0 {
                write!(out, " offset: {}", merged.offset).unwrap();
            }
            writeln!(out, " }}").unwrap();
        }
        if !self.hints.is_empty() {
            let vars: Vec<String> = self.hints.keys().map(|var| var.0.to_string()).collect();
            let values: Vec<String> = self.hints.values().map(|value| value.to_string()).collect();
            writeln!(out, "solution_hint {{ vars: [{}] values: [{}] }}", vars.join(", "), values.join(", ")).unwrap();
        }
        out
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn literals_count_as_cp_sat_counts_them() {
        let mut model = Model::new("literals");
        let a = model.boolean("a");
        let b = model.boolean("b");
        assert_eq!(a.lit(), Lit(0));
        assert_eq!(b.not(), Lit(-2));
        assert_eq!(b.not().not(), b.lit());
    }

    #[test]
    fn linear_constraint_moves_the_offset_to_the_domain() {
        let mut model = Model::new("linear");
        let x = model.int("x", 0, 9);
        let y = model.int("y", 0, 9);
        let on = model.boolean("on");
        model.linear(&[on.lit()], &Expr::var(x).term(-2, y).term(1, x).plus(3), 5, 7);
        let text = model.text();
        assert!(text.contains("constraints { enforcement_literal: [2] linear { vars: [0, 1] coeffs: [2, -2] domain: [2, 4] } }"), "{text}");
    }

    #[test]
    fn text_names_every_variable_and_the_objective() {
        let mut model = Model::new("two orders\nsecond line");
        let a = model.int("a", 0, 2);
        let b = model.int("b", 0, 2);
        model.all_different(&[Expr::var(a), Expr::var(b)]);
        model.minimize(Expr::sum(&[a, b]).plus(1));
        model.enumerate(&[a, b]);
        let text = model.text();
        assert!(text.starts_with("# two orders\n# second line\n# enumerate: a b\nname: \"two orders\"\n"), "{text}");
        assert!(text.contains("variables { name: \"b\" domain: [0, 2] }"));
        assert!(text.contains("all_diff { exprs { vars: [0] coeffs: [1] } exprs { vars: [1] coeffs: [1] } }"));
        assert!(text.contains("objective { vars: [0, 1] coeffs: [1, 1] offset: 1 }"));
    }

    #[test]
    fn circuit_lists_each_arc_with_its_literal() {
        let mut model = Model::new("circuit");
        let forward = model.boolean("forward");
        let back = model.boolean("back");
        model.circuit(&[(0, 1, forward.lit()), (1, 0, back.not())]);
        let text = model.text();
        assert!(text.contains("constraints { circuit { tails: [0, 1] heads: [1, 0] literals: [0, -2] } }"), "{text}");
    }

    #[test]
    fn hints_follow_the_objective() {
        let mut model = Model::new("hint");
        let a = model.int("a", 0, 5);
        let b = model.boolean("b");
        model.minimize(Expr::var(a));
        model.hint(b, 1);
        model.hint(a, 3);
        let text = model.text();
        assert!(text.ends_with("objective { vars: [0] coeffs: [1] }\nsolution_hint { vars: [0, 1] values: [3, 1] }\n"), "{text}");
    }

    #[test]
    fn header_says_when_a_feasible_solution_is_accepted() {
        let mut model = Model::new("track");
        let a = model.int("a", 0, 3);
        model.minimize(Expr::var(a));
        assert!(!model.text().contains("# accept:"));
        model.accept_feasible();
        let text = model.text();
        assert!(text.starts_with("# track\n# accept: feasible\nname: \"track\"\n"), "{text}");
    }

    #[test]
    fn constraints_carry_their_names() {
        let mut model = Model::new("named");
        let a = model.boolean("a");
        let b = model.boolean("b");
        model.at("M1.b A,Y x480 t4".to_string()).any(&[], &[a.not(), b.not()]);
        model.any(&[], &[a.lit()]);
        let text = model.text();
        assert!(text.contains("constraints { name: \"M1.b A,Y x480 t4\" bool_or { literals: [-1, -2] } }"), "{text}");
        assert!(text.contains("constraints { bool_or { literals: [0] } }"), "{text}");
    }

    #[test]
    #[should_panic(expected = "has no name")]
    fn a_model_that_requires_names_refuses_an_unnamed_constraint() {
        let mut model = Model::new("track");
        let a = model.boolean("a");
        model.require_names();
        model.any(&[], &[a.lit()]);
    }

    #[test]
    fn a_hint_breaks_what_it_does_not_keep() {
        // x + y in [2, 4] holds at 4 and breaks at 5, enforced by e; exactly one of a and b
        let mut model = Model::new("check");
        let x = model.int("x", 0, 3);
        let y = model.int("y", 0, 3);
        let e = model.boolean("e");
        let a = model.boolean("a");
        let b = model.boolean("b");
        model.at("sum".to_string()).linear(&[e.lit()], &Expr::sum(&[x, y]), 2, 4);
        model.at("one".to_string()).exactly_one(&[a.lit(), b.not()]);
        for (values, broken) in [([1, 3, 1, 1, 1], vec![]), ([2, 3, 1, 1, 1], vec!["sum"]), ([2, 3, 0, 1, 1], vec![]), ([1, 3, 1, 1, 0], vec!["one"]), ([1, 3, 1, 0, 1], vec!["one"])] {
            for (var, value) in [x, y, e, a, b].into_iter().zip(values) {
                model.hint(var, value);
            }
            let names: Vec<String> = model.broken().unwrap().into_iter().map(|index| model.constraint(index).0).collect();
            assert_eq!(names, broken, "{values:?}");
        }

        // a value outside its range, and a hint that leaves a variable out
        model.hint(x, 4);
        let found = model.broken().unwrap();
        assert_eq!(model.constraint(found[0]).0, "domain x");
        let mut partial = Model::new("partial");
        partial.boolean("a");
        assert!(partial.broken().is_none());
    }

    #[test]
    fn the_hint_is_written_apart_by_name() {
        let mut model = Model::new("hint");
        let a = model.int("a", 0, 5);
        model.boolean("b");
        model.hint(a, 3);
        let (text, missing) = model.take_hint();
        assert_eq!(text, "{\n \"a\": 3\n}\n");
        assert_eq!(missing, vec!["b".to_string()]);
        assert!(!model.text().contains("solution_hint"));
    }

    #[test]
    fn a_fixed_variable_has_one_value() {
        let mut model = Model::new("fixed");
        let a = model.boolean("a");
        model.boolean("b");
        model.fix(a, 1);
        assert!(model.text().contains("variables { name: \"a\" domain: [1, 1] }"));
        assert_eq!(model.open(), 1);
    }

    #[test]
    #[should_panic(expected = "declared twice")]
    fn a_name_is_declared_once() {
        let mut model = Model::new("twice");
        model.boolean("a");
        model.boolean("a");
    }
}
