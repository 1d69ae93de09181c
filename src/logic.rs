// Boolean functions in Liberty syntax

use std::collections::BTreeMap;

#[derive(Clone, Debug, PartialEq)]
pub enum Expr {
    Pin(String),
    Constant(bool),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

struct Parser<'a> {
    text: &'a [u8],
    at: usize,
}

impl<'a> Parser<'a> {
    fn skip(&mut self) {
        while self.at < self.text.len() && self.text[self.at].is_ascii_whitespace() {
            self.at += 1;
        }
    }

    fn peek(&mut self) -> Option<u8> {
        self.skip();
        self.text.get(self.at).copied()
    }

    fn or(&mut self) -> Result<Expr, String> {
        let mut left = self.xor()?;
        while matches!(self.peek(), Some(b'|') | Some(b'+')) {
            self.at += 1;
            left = Expr::Or(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Expr, String> {
        let mut left = self.and()?;
        while self.peek() == Some(b'^') {
            self.at += 1;
            left = Expr::Xor(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expr, String> {
        let mut left = self.not()?;
        while matches!(self.peek(), Some(b'&') | Some(b'*')) {
            self.at += 1;
            left = Expr::And(Box::new(left), Box::new(self.not()?));
        }
        Ok(left)
    }

    fn not(&mut self) -> Result<Expr, String> {
        if self.peek() == Some(b'!') {
            self.at += 1;
            return Ok(Expr::Not(Box::new(self.not()?)));
        }
        self.atom()
    }

    fn atom(&mut self) -> Result<Expr, String> {
        match self.peek() {
            Some(b'(') => {
                self.at += 1;
                let inner = self.or()?;
                if self.peek() != Some(b')') {
                    return Err(format!("')' expected at {}", self.at));
                }
                self.at += 1;
                Ok(inner)
            }
            Some(c) if c.is_ascii_alphabetic() || c == b'_' => {
                let start = self.at;
                while self.at < self.text.len() && (self.text[self.at].is_ascii_alphanumeric() || self.text[self.at] == b'_') {
                    self.at += 1;
                }
                Ok(Expr::Pin(String::from_utf8_lossy(&self.text[start..self.at]).to_string()))
            }
            Some(b'0') | Some(b'1') => {
                let value = self.text[self.at] == b'1';
                self.at += 1;
                Ok(Expr::Constant(value))
            }
            Some(c) => Err(format!("unexpected '{}' at {}", c as char, self.at)),
            None => Err("the function ends early".into()),
        }
    }
}

pub fn parse(text: &str) -> Result<Expr, String> {
    let mut parser = Parser { text: text.as_bytes(), at: 0 };
    let found = parser.or()?;
    if parser.peek().is_some() {
        return Err(format!("unexpected text at {}", parser.at));
    }
    Ok(found)
}

impl Expr {
    pub fn value(&self, levels: &BTreeMap<String, bool>) -> Result<bool, String> {
        Ok(match self {
            Expr::Pin(name) => *levels.get(name).ok_or_else(|| format!("no level for {name}"))?,
            Expr::Constant(value) => *value,
            Expr::Not(inner) => !inner.value(levels)?,
            Expr::And(a, b) => a.value(levels)? & b.value(levels)?,
            Expr::Or(a, b) => a.value(levels)? | b.value(levels)?,
            Expr::Xor(a, b) => a.value(levels)? ^ b.value(levels)?,
        })
    }

    pub fn pins(&self, into: &mut Vec<String>) {
        match self {
            Expr::Pin(name) => {
                if !into.contains(name) {
                    into.push(name.clone());
                }
            }
            Expr::Constant(_) => {}
            Expr::Not(inner) => inner.pins(into),
            Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                a.pins(into);
                b.pins(into);
            }
        }
    }

    pub fn verilog(&self) -> String {
        match self {
            Expr::Pin(name) => name.clone(),
            Expr::Constant(value) => if *value { "1'b1" } else { "1'b0" }.to_string(),
            Expr::Not(inner) => format!("~{}", inner.verilog()),
            Expr::And(a, b) => format!("({} & {})", a.verilog(), b.verilog()),
            Expr::Or(a, b) => format!("({} | {})", a.verilog(), b.verilog()),
            Expr::Xor(a, b) => format!("({} ^ {})", a.verilog(), b.verilog()),
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sense {
    Positive,
    Negative,
    Non,
}

/// How the output follows one input, over every level of the others.
pub fn sense(function: &Expr, pin: &str, inputs: &[String]) -> Result<Sense, String> {
    let others: Vec<&String> = inputs.iter().filter(|one| *one != pin).collect();
    let (mut rises, mut falls) = (false, false);
    for code in 0..(1u32 << others.len()) {
        let mut levels: BTreeMap<String, bool> = others.iter().enumerate().map(|(bit, name)| ((*name).clone(), code >> bit & 1 == 1)).collect();
        levels.insert(pin.to_string(), false);
        let low = function.value(&levels)?;
        levels.insert(pin.to_string(), true);
        let high = function.value(&levels)?;
        rises |= !low && high;
        falls |= low && !high;
    }
    Ok(match (rises, falls) {
        (true, false) => Sense::Positive,
        (false, true) => Sense::Negative,
        _ => Sense::Non,
    })
}

/// Levels of the other inputs under which the output follows the pin.
pub fn sensitising(function: &Expr, pin: &str, inputs: &[String]) -> Result<Option<BTreeMap<String, bool>>, String> {
    let others: Vec<&String> = inputs.iter().filter(|one| *one != pin).collect();
    for code in 0..(1u32 << others.len()) {
        let mut levels: BTreeMap<String, bool> = others.iter().enumerate().map(|(bit, name)| ((*name).clone(), code >> bit & 1 == 1)).collect();
        levels.insert(pin.to_string(), false);
        let low = function.value(&levels)?;
        levels.insert(pin.to_string(), true);
        if function.value(&levels)? != low {
            levels.remove(pin);
            return Ok(Some(levels));
        }
    }
    Ok(None)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|one| one.to_string()).collect()
    }

    #[test]
    fn inverter_is_negative_unate() {
        let function = parse("!A").unwrap();
        assert_eq!(sense(&function, "A", &names(&["A"])).unwrap(), Sense::Negative);
        assert_eq!(function.verilog(), "~A");
    }

    #[test]
    fn and_or_and_xor_senses() {
        let inputs = names(&["A", "B"]);
        assert_eq!(sense(&parse("A&B").unwrap(), "B", &inputs).unwrap(), Sense::Positive);
        assert_eq!(sense(&parse("!(A|B)").unwrap(), "A", &inputs).unwrap(), Sense::Negative);
        assert_eq!(sense(&parse("A^B").unwrap(), "A", &inputs).unwrap(), Sense::Non);
        let side = sensitising(&parse("A&B").unwrap(), "A", &inputs).unwrap().unwrap();
        assert_eq!(side.get("B"), Some(&true));
    }

    #[test]
    fn garbled_functions_fail() {
        assert!(parse("A&").is_err());
        assert!(parse("(A").is_err());
        assert!(parse("A#B").is_err());
    }
}
